LNA study two-tone intermodulation at 990 and 1010 MHz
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
.param tone_dbm=-30
.param amplitude={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}

* two tones in series behind 50 ohm and a dc block, 50 ohm load
vtone1 source mid dc 0 sin(0 {amplitude} 990meg)
vtone2 mid 0 dc 0 sin(0 {amplitude} 1010meg)
rsource source port1 50
* 1 nF blocks, 0.16 ohm at 1 GHz: with 1 uF ngspice aborts the transient within the first 0.1 ps
* on a form whose PMOS trim mirror feeds rfout (timestep too small)
cblock1 port1 rfin 1n
cblock2 rfout port2 1n
rload port2 0 50

xdut rfin rfout iref trim0 trim1 trim2 vdd vss @dut@

* tighter tolerances than the default keep the solver error well below IM3
.options reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
tran @step@ @stop@ 0 @step@
linearize v(source) v(port1) v(port2)
set wr_singlescale
set wr_vecnames
wrdata im3.txt v(source) v(port1) v(port2)
.endc
.end
