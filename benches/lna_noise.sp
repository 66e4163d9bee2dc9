LNA noise at 1 GHz at the calibrated code, with a noiseless source and output termination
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

* source and termination behind dc blocks, both noiseless; the post script adds the source's noise at 290 K
vport1 source 0 dc 0 ac 1
rsource source port1 50 noisy=0
cblock1 port1 rfin 1u
cblock2 rfout port2 1u
rload port2 0 50 noisy=0

xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_nc_m100_29829468

.control
set num_threads=1
.include benches/calibrate.inc
echo "$&cal_code" > cal_code.txt

ac lin 1 1g 1g
let gain_re = real(v(port2))
let gain_im = imag(v(port2))
print gain_re gain_im > gain.txt

* one point a summary, so the noise plot holds every device's share
noise v(port2) vport1 lin 1 1g 1g 1
print all > noise_spectrum.txt
.endc
.end
