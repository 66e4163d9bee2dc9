cascode stacks on the trim mirror's bias, output resistance of each stack and of its lower device alone
.param ibias=100u vcascode=0.25

vdd vdd 0 {vdd}
vss vss 0 0

* both outputs from one source, each current through its own meter
vout out 0 {vdd/2}
vout_n out out_n 0
vout_p out out_p 0

* offset of the lone lower devices from the stacks' own mid
vshift shift 0 0

* nmos bias: diode of the lower device's total size, cascode gate above it
iref_n vdd gate_n {ibias}
xdiode_n gate_n gate_n vss vss sg13_lv_nmos w=5u l=0.5u ng=4
vcascode_n cascode_gate_n gate_n {vcascode}

* nmos stack
xn gate_n cascode_gate_n mid_n out_n vss cascode_n_w1p25_l0p5_u2x0p5_f4_g0p5

* nmos lower device alone, cascode off, its drain forced to the stack's mid
eforce_n force_n shift mid_n 0 1
vlower_n force_n lower_n 0
xln gate_n vss lower_n lower_n vss cascode_n_w1p25_l0p5_u2x0p5_f4_g0p5

* pmos bias: diode of the lower device's total size, cascode gate below it
iref_p gate_p 0 {ibias}
xdiode_p gate_p gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4
vcascode_p gate_p cascode_gate_p {vcascode}

* pmos stack
xp gate_p cascode_gate_p mid_p out_p vdd cascode_p_w2p5_l0p5_u4x0p5_f4_g1

* pmos lower device alone
eforce_p force_p shift mid_p 0 1
vlower_p force_p lower_p 0
xlp gate_p vdd lower_p lower_p vdd cascode_p_w2p5_l0p5_u4x0p5_f4_g1

.control
set num_threads=1
op

* bias of each stack with out at mid-supply
let supply = v(vdd)
set supply = "$&supply"
let middle = v(out)
set middle = "$&middle"
let mid = v(mid_n)
echo "cell cascode_n_w1p25_l0p5_u2x0p5_f4_g0p5" > cascode_n.txt
echo "vdd $supply" >> cascode_n.txt
echo "out $middle" >> cascode_n.txt
echo "mid $&mid" >> cascode_n.txt
let mid = v(mid_p)
echo "cell cascode_p_w2p5_l0p5_u4x0p5_f4_g1" > cascode_p.txt
echo "vdd $supply" >> cascode_p.txt
echo "out $middle" >> cascode_p.txt
echo "mid $&mid" >> cascode_p.txt

* stacks, out swept around mid-supply
let low = v(out) - 0.05
let high = v(out) + 0.05
set low = "$&low"
set high = "$&high"
set wr_singlescale
set wr_vecnames
* mid is written beside the current, so the lower device's own slope comes from the same instance
dc vout $low $high 0.01
let sink = i(vout_n)
let mid = v(mid_n)
wrdata stack_n.txt sink mid
let source = -i(vout_p)
let mid = v(mid_p)
wrdata stack_p.txt source mid

* lower devices alone, drain swept around the stack's mid
dc vshift -0.01 0.01 0.002
let sink = i(vlower_n)
wrdata lower_n.txt sink
let source = -i(vlower_p)
wrdata lower_p.txt source

* stacks, out swept over the whole supply for the output window
dc vout 0 $supply 0.01
let sink = i(vout_n)
wrdata window_n.txt sink
let source = -i(vout_p)
wrdata window_p.txt source
.endc
.end
