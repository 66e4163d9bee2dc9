trim mirror operating point and output sweep at code 7, for the hand check of rout and compliance
.param iref=50u

* device probes, written next to this deck by bustle/bench/handcheck.py
.include probes.sp

vdd vdd 0 {vdd}
vss vss 0 0

* nmos trim mirror at code 7, sinking from the output
iref_n vdd iref_n {iref}
vout_n out_n 0 {vdd/2}
xn iref_n iref_n out_n vdd vdd vdd vdd vss trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5

* pmos trim mirror at code 7, sourcing into the output
iref_p iref_p 0 {iref}
vout_p out_p 0 {vdd/2}
xp iref_p iref_p out_p vss vss vss vdd vss trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1

.control
set num_threads=1
op
print all > op.txt

* output sweeps as in the mirror bench
let supply = v(vdd)
set supply = "$&supply"
set wr_singlescale
set wr_vecnames
dc vout_n 0 $supply 0.005
let sink = -i(vout_n)
wrdata sweep_n.txt sink
dc vout_p 0 $supply 0.005
let source = i(vout_p)
wrdata sweep_p.txt source
.endc
.end
