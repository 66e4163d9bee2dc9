differential pairs, both drain currents against the differential input with both drains held at one voltage
.param iref=20u

vdd vdd 0 {vdd}
vss vss 0 0

* differential input, split about each pair's own common mode
vid vid 0 0
vcm_n cm_n 0 0.75
einp_n inp_n cm_n vid 0 0.5
einn_n inn_n cm_n vid 0 -0.5
vcm_p cm_p 0 0.45
einp_p inp_p cm_p vid 0 0.5
einn_p inn_p cm_p vid 0 -0.5

* drains from one source each, every drain current through its own meter
vload_n load_n 0 0.8
vdrain_p_n load_n drain_p_n 0
vdrain_n_n load_n drain_n_n 0
vload_p load_p 0 0.4
vdrain_p_p drain_p_p load_p 0
vdrain_n_p drain_n_p load_p 0

* tail bias from a diode of the tail's own size
iref_n vdd bias_n {iref}
xdiode_n bias_n bias_n vss vss sg13_lv_nmos w=8u l=1u ng=4
iref_p bias_p 0 {iref}
xdiode_p bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

xn inp_n inn_n drain_p_n drain_n_n bias_n vss pair_n_w2_l1_f4_t4_g0p5
xp inp_p inn_p drain_p_p drain_n_p bias_p vdd pair_p_w2_l0p5_f4_t4_g1

.control
set num_threads=1
dc vid -0.05 0.05 0.0005

let reference = @iref_n[dc]
echo "cell pair_n_w2_l1_f4_t4_g0p5" > pair_n.txt
echo "iref $&reference" >> pair_n.txt
let reference = @iref_p[dc]
echo "cell pair_p_w2_l0p5_f4_t4_g1" > pair_p.txt
echo "iref $&reference" >> pair_p.txt

* the sweep columns go under the header lines
set wr_singlescale
set wr_vecnames
set appendwrite
let sink_p = i(vdrain_p_n)
let sink_n = i(vdrain_n_n)
wrdata pair_n.txt sink_p sink_n
let source_p = i(vdrain_p_p)
let source_n = i(vdrain_n_p)
wrdata pair_p.txt source_p source_n
.endc
.end
