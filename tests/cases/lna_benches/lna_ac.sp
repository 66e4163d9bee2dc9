LNA S21 at 1 GHz from an ac run between 50 ohm resistors, and the operating point of the devices it rests on
.param iref=50u

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd}
iref ref iref {iref}

* trim code from the header's code parameter, bits as in the benches
vcode code 0 {code}
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * floor(floor(v(code) + 0.5) / 4)

* 50 ohm source and load behind the benches' dc blocks; the source EMF is 1 V, so S21 = 2 v(load)
vsource source 0 dc 0 ac 1
rsource source port1 50
cblock1 port1 rfin 1u
cblock2 rfout port2 1u
rload port2 0 50

xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_nc_m100_29829468

.save all
.save @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[gmb]
.save @n.xdut.xm1.nsg13_lv_nmos[gds]
.save @n.xdut.xoutput.xdevice.nsg13_lv_nmos[ids] @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gm]
.save @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gds] @n.xdut.xoutput.xsource.nsg13_lv_pmos[gds]
.save @n.xdut.xcs_n.nsg13_lv_nmos[ids] @n.xdut.xcs_n.nsg13_lv_nmos[gm] @n.xdut.xcs_n.nsg13_lv_nmos[gds]
.save @n.xdut.xcs_p.nsg13_lv_pmos[ids] @n.xdut.xcs_p.nsg13_lv_pmos[gm] @n.xdut.xcs_p.nsg13_lv_pmos[gds]

.control
set num_threads=1
op
print @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[gmb] > op.txt
print @n.xdut.xm1.nsg13_lv_nmos[gds] >> op.txt
print @n.xdut.xoutput.xdevice.nsg13_lv_nmos[ids] @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gm] >> op.txt
print @n.xdut.xoutput.xdevice.nsg13_lv_nmos[gds] @n.xdut.xoutput.xsource.nsg13_lv_pmos[gds] >> op.txt
print @n.xdut.xcs_n.nsg13_lv_nmos[ids] @n.xdut.xcs_n.nsg13_lv_nmos[gm] @n.xdut.xcs_n.nsg13_lv_nmos[gds] >> op.txt
print @n.xdut.xcs_p.nsg13_lv_pmos[ids] @n.xdut.xcs_p.nsg13_lv_pmos[gm] @n.xdut.xcs_p.nsg13_lv_pmos[gds] >> op.txt

ac lin 1 1e9 1e9
let s21_re = real(2 * v(port2))
let s21_im = imag(2 * v(port2))
print s21_re s21_im > ac.txt
.endc
.end
