flash reference ladder between the reference buffers, every tap voltage and the ladder current at the operating point
.param vlow=0.2 vhigh=1.0

* reference buffers at both ends, inner taps left to the comparators' gates
vlow t0 0 {vlow}
vhigh t16 0 {vhigh}
vss vss 0 0

xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss rarray_s16_w5_l20_d1_g0p5

.control
set num_threads=1
op

let current = -i(vhigh)
echo "cell rarray_s16_w5_l20_d1_g0p5" > rarray.txt
echo "current $&current" >> rarray.txt

* echo keeps six digits, so the taps go out through wrdata, one row a tap
compose volts values v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
compose tap start=0 stop=16 step=1
setscale tap
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata rarray.txt volts
.endc
.end
