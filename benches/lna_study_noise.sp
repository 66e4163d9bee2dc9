LNA study noise at 1 GHz with a noiseless source and output termination
.param iref=50u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference and trim bits
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd}
iref ref iref {iref}
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}
* source and termination behind dc blocks, both noiseless
vsource source 0 dc 0 ac 1
rsource source port1 50 noisy=0
cblock1 port1 rfin 1u
cblock2 rfout port2 1u
rload port2 0 50 noisy=0

xdut rfin rfout iref trim0 trim1 trim2 vdd vss @dut@

.control
set num_threads=1
ac lin 1 1g 1g
let gain_re = real(v(port2))
let gain_im = imag(v(port2))
print gain_re gain_im > gain.txt

* one point a summary, so the noise plot holds every device's share
noise v(port2) vsource lin 1 1g 1g 1
setplot noise1
print all > noise_spectrum.txt
.endc
.end
