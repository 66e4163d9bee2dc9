LNA operating point at the calibrated code, for the hand noise factor
.param iref=50u

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd}
iref ref iref {iref}

* trim code as one source; the bits follow it
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * floor(floor(v(code) + 0.5) / 4)

* ports as in the noise bench
vport1 source 0 dc 0 ac 1
rsource source port1 50
cblock1 port1 rfin 1u
cblock2 rfout port2 1u
rload port2 0 50

xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_nc_m100_29829468

.save all
.save @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[gmb]
.save @n.xdut.xm1.nsg13_lv_nmos[gds]
.save @n.xdut.xoutput.xdevice.nsg13_lv_nmos[ids] @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gm]
.save @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gds]
.save @n.xdut.xoutput.xsource.nsg13_lv_pmos[ids] @n.xdut.xoutput.xsource.nsg13_lv_pmos[gm]
.save @n.xdut.xoutput.xsource.nsg13_lv_pmos[gds]
.save @n.xdut.xcs_n.nsg13_lv_nmos[ids] @n.xdut.xcs_n.nsg13_lv_nmos[gm] @n.xdut.xcs_n.nsg13_lv_nmos[gds]
.save @n.xdut.xcs_p.nsg13_lv_pmos[ids] @n.xdut.xcs_p.nsg13_lv_pmos[gm] @n.xdut.xcs_p.nsg13_lv_pmos[gds]

.control
set num_threads=1
.include benches/calibrate.inc
echo "$&cal_code" > cal_code.txt

op
print @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[gmb] > op.txt
print @n.xdut.xm1.nsg13_lv_nmos[gds] >> op.txt
print @n.xdut.xoutput.xdevice.nsg13_lv_nmos[ids] @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gm] >> op.txt
print @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gds] >> op.txt
print @n.xdut.xoutput.xsource.nsg13_lv_pmos[ids] @n.xdut.xoutput.xsource.nsg13_lv_pmos[gm] >> op.txt
print @n.xdut.xoutput.xsource.nsg13_lv_pmos[gds] >> op.txt
print @n.xdut.xcs_n.nsg13_lv_nmos[ids] @n.xdut.xcs_n.nsg13_lv_nmos[gm] @n.xdut.xcs_n.nsg13_lv_nmos[gds] >> op.txt
print @n.xdut.xcs_p.nsg13_lv_pmos[ids] @n.xdut.xcs_p.nsg13_lv_pmos[gm] @n.xdut.xcs_p.nsg13_lv_pmos[gds] >> op.txt
.endc
.end
