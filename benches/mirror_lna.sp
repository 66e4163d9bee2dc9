nmos trim mirror for the lna at its 6.6 uA reference, output current and operating point at every code, and the code-7 output sweep
.param iref=6.6u vout=0.75

* device probes, written next to this deck by the run
.include probes.sp

vdd vdd 0 {vdd}
vss vss 0 0

* trim code as one source; the bits follow it
vcode code 0 0
btn0 tn0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
btn1 tn1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
btn2 tn2 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 4)

* output held where the lna's pmos diode sits, unit gates tied to the diode
vout out 0 {vout}
iref vdd iref {iref}
xn iref iref out tn0 tn1 tn2 vdd vss trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let reference = @iref[dc]
echo "iref $&reference" > mirror_lna.txt
echo "vdd $supply" >> mirror_lna.txt
echo "cell trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5" >> mirror_lna.txt

* every code at the lna's output level, each with its own operating point
foreach code 0 1 2 3 4 5 6 7
  alter vcode dc = $code
  op
  let sink = -i(vout)
  echo "code $code $&sink" >> mirror_lna.txt
  print all > op_{$code}.txt
end

* code 7, output swept over the supply
alter vcode dc = 7
set wr_singlescale
set wr_vecnames
dc vout 0 $supply 0.005
let sink = -i(vout)
wrdata sweep_lna.txt sink
.endc
.end
