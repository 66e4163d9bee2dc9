* made-up LNA for the op post: M1, a PMOS source and a one-bit trim mirror with a fixed leg

.SUBCKT trimmirror_n_case
+ iref gate out trim0 vdd vss
xdiode
+ iref iref vss vss
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1'
xunit_fixed
+ fixed gate vss vss
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1'
xswitch_fixed
+ out vdd fixed vss
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
xunit0
+ leg0 gate vss vss
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1'
xswitch0
+ out trim0 leg0 vss
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
.ENDS

.SUBCKT @TOP@
+ rfin rfout iref trim0 trim1 trim2 vdd vss
xm1
+ x m1_gate rfin vss
+ sg13_lv_nmos
+ w='100u' l='0.13u' ng='40' m='1'
xsource
+ rfout source_gate vdd vdd
+ sg13_lv_pmos
+ w='360u' l='0.2u' ng='144' m='1'
xtrim
+ iref trim_gate source_diode trim0 vdd vss
+ trimmirror_n_case
* No parameters
.ENDS
