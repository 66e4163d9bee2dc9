trim mirror output current at every code with the output at mid-supply, and the code-7 output sweep
.param iref=50u

vdd vdd 0 {vdd}
vss vss 0 0

* nmos trim mirror, sinking from the output, unit gates tied to the diode
iref_n vdd iref_n {iref}
vout_n out_n 0 {vdd/2}
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
xn iref_n iref_n out_n tn0 tn1 tn2 vdd vss trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5

* pmos trim mirror, sourcing into the output; its bits are active low
iref_p iref_p 0 {iref}
vout_p out_p 0 {vdd/2}
vtp0 tp0 0 {vdd}
vtp1 tp1 0 {vdd}
vtp2 tp2 0 {vdd}
xp iref_p iref_p out_p tp0 tp1 tp2 vdd vss trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let reference = @iref_n[dc]
echo "iref $&reference" > mirror_n.txt
let reference = @iref_p[dc]
echo "iref $&reference" > mirror_p.txt
echo "vdd $supply" >> mirror_n.txt
echo "vdd $supply" >> mirror_p.txt
echo "cell trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5" >> mirror_n.txt
echo "cell trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1" >> mirror_p.txt

* every code at mid-supply
foreach code 0 1 2 3 4 5 6 7
  let high0 = ($code % 2) * $supply
  let high1 = (floor($code / 2) % 2) * $supply
  let high2 = (floor($code / 4) % 2) * $supply
  let low0 = $supply - high0
  let low1 = $supply - high1
  let low2 = $supply - high2
  alter vtn0 dc = $&high0
  alter vtn1 dc = $&high1
  alter vtn2 dc = $&high2
  alter vtp0 dc = $&low0
  alter vtp1 dc = $&low1
  alter vtp2 dc = $&low2
  op
  let sink = -i(vout_n)
  let source = i(vout_p)
  echo "code $code $&sink" >> mirror_n.txt
  echo "code $code $&source" >> mirror_p.txt
end

* code 7, output swept over the supply, one cell at a time
alter vtn0 dc = $supply
alter vtn1 dc = $supply
alter vtn2 dc = $supply
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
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
