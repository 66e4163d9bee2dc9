LNA study S-parameters from 0.1 to 10 GHz at each trim code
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

* analyser ports behind bias-tee dc blocks
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 port2 rfout 1u

xdut rfin rfout iref trim0 trim1 trim2 vdd vss @dut@

.control
set num_threads=1
let Rbase = 50
foreach step @codes@
  alterparam code = $step
  reset
  sp dec 100 100meg 10g
  wrs2p sp_code{$step}.s2p
end
.endc
.end
