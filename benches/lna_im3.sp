LNA two-tone intermodulation at 990 and 1010 MHz at the calibrated code
.param iref=50u
.param tone_dbm=-30
.param amplitude={sqrt(8 * 50 * 1e-3 * pow(10, tone_dbm / 10))}

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd}
iref ref iref {iref}

* trim code as one source; the bits follow it
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * floor(floor(v(code) + 0.5) / 4)

* two tones in series behind 50 ohm, 50 ohm load; the first tone's source also carries the calibration's ac
* 1 nF blocks, 0.16 ohm at 1 GHz: with 1 uF ngspice aborts the transient within its first 5 fs (timestep too small)
vport1 source mid dc 0 ac 1 sin(0 {amplitude} 990meg)
vtone2 mid 0 dc 0 sin(0 {amplitude} 1010meg)
rsource source port1 50
cblock1 port1 rfin 1n
cblock2 rfout port2 1n
rload port2 0 50

xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_nc_m100_29829468

* tighter tolerances than the default keep the solver error well below IM3
.options reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
.include benches/calibrate.inc
echo "$&cal_code" > cal_code.txt

* a step of 1/32 of a 1 GHz period; 500 ns for the bias filters to settle, then two periods of the 10 MHz grid
tran 31.25p 700n 0 31.25p
linearize v(source) v(port1) v(port2)
set wr_singlescale
set wr_vecnames
wrdata im3.txt v(source) v(port1) v(port2)
.endc
.end
