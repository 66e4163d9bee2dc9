LNA trim mirror in place, output noise current into the source diode at 1 GHz

* supply, the bias sink's current out of the reference diode, rfout held at the output device's VGS
vdd vdd 0 {vdd}
vss vss 0 0
isink reference 0 dc @sink@ ac 1
vrfout rfout 0 @rfout@

* trim bits at the code of the header
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}

* the mirror's current through a 0 V source, read as 1 V/A on sense
vsense diode out 0
hsense sense 0 vsense 1

xdut reference trim0 trim1 trim2 out diode rfout vdd vss @dut@

.control
set num_threads=1
op
print i(vsense) > current.txt

* one point a summary, so the noise plot holds every device's share
noise v(sense) isink lin 1 @freq@ @freq@ 1
setplot noise1
print all > noise_spectrum.txt
.endc
.end
