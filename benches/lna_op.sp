LNA operating point at every trim code, calibrated first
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

* analyser ports behind bias-tee dc blocks
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 port2 rfout 1u

xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_nc_m100_29829468

* drain current and VDS,sat of every device
.include benches/lna_op_probes.inc

.control
set num_threads=1
.include benches/calibrate.inc
echo "$&cal_code" > cal_code.txt

foreach code 0 1 2 3 4 5 6 7
  alter vcode dc = $code
  op
  print all > op_code{$code}.txt
end
.endc
.end
