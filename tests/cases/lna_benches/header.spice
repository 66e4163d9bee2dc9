* tt
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.lib @MODELS@/cornerHBT.lib hbt_typ
.lib @MODELS@/cornerDIO.lib dio_tt
.include @MODELS@/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
