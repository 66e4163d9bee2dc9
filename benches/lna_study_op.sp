LNA study operating point at each trim code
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
* ports behind dc blocks, so rfin and rfout sit at their own bias
vport1 port1 0 0
rsource port1 port1r 50
cblock1 port1r rfin 1u
cblock2 rfout port2 1u
rload port2 0 50

xdut rfin rfout iref trim0 trim1 trim2 vdd vss @dut@

* device probes, written next to this deck by the study driver
.include probes.sp

.control
set num_threads=1
foreach step @codes@
  alterparam code = $step
  reset
  op
  print all > op_code{$step}.txt
end
.endc
.end
