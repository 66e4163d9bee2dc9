trim mirror output current at every code with the output at mid-supply, and the code-7 output sweep
.param iref=50u

vdd vdd 0 {vdd}
vss vss 0 0

* trim code as one swept source; the bits follow it, so every code runs from the last one's solution
vcode code 0 0
btn0 tn0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
btn1 tn1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
btn2 tn2 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 4)
btp0 tp0 0 v = {vdd} - v(tn0)
btp1 tp1 0 v = {vdd} - v(tn1)
btp2 tp2 0 v = {vdd} - v(tn2)

* both outputs from one source, each current through its own meter
vout out 0 {vdd/2}
vout_n out out_n 0
vout_p out out_p 0

* nmos trim mirror, sinking from the output, unit gates tied to the diode
iref_n vdd iref_n {iref}
xn iref_n iref_n out_n tn0 tn1 tn2 vdd vss trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5

* pmos trim mirror, sourcing into the output; its bits are active low
iref_p iref_p 0 {iref}
xp iref_p iref_p out_p tp0 tp1 tp2 vdd vss trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1

.control
set num_threads=1

* every code at mid-supply
dc vcode 0 7 1
let supply = v(vdd)[0]
set supply = "$&supply"
let reference = @iref_n[dc]
echo "iref $&reference" > mirror_n.txt
let reference = @iref_p[dc]
echo "iref $&reference" > mirror_p.txt
echo "vdd $supply" >> mirror_n.txt
echo "vdd $supply" >> mirror_p.txt
echo "cell trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5" >> mirror_n.txt
echo "cell trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1" >> mirror_p.txt

let sink = i(vout_n)
let source = -i(vout_p)
foreach code 0 1 2 3 4 5 6 7
  let value = sink[$code]
  echo "code $code $&value" >> mirror_n.txt
  let value = source[$code]
  echo "code $code $&value" >> mirror_p.txt
end

* code 7, both outputs swept over the supply
alter vcode dc = 7
set wr_singlescale
set wr_vecnames
dc vout 0 $supply 0.01
let sink = i(vout_n)
wrdata sweep_n.txt sink
let source = -i(vout_p)
wrdata sweep_p.txt source
.endc
.end
