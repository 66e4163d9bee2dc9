cmim array, capacitance of each group to the bottom plate and between the two tops at 1 MHz

* every terminal held at 0 V dc, each current through its own source
va top_a 0 dc 0 ac 1
vb top_b 0 dc 0 ac 0
vbottom bottom 0 dc 0

xarray top_a top_b bottom carray_u7p4_r2_abbabaab_d1

* a top's capacitance to the substrate returns through ground, and its coupling to the other top through that
* top's source, so the bottom source carries only the driven group's own capacitance. This holds because the
* extracted netlist ties its untied_substrate node to ground through 1 mohm. A floating substrate would add the
* series path from the top through the substrate to the bottom plate.
.control
set num_threads=1
* print, unlike echo, keeps numdgt digits
set numdgt=12
echo "cell = carray_u7p4_r2_abbabaab_d1" > carray.txt

* top_a driven
ac lin 1 1meg 1meg
let frequency_hz = real(frequency)
let a_volts = mag(v(top_a))
let a_idle = mag(v(top_b))
let a_bottom = imag(i(vbottom))
let a_other = imag(i(vb))
print frequency_hz >> carray.txt
print a_volts >> carray.txt
print a_idle >> carray.txt
print a_bottom >> carray.txt
print a_other >> carray.txt

* top_b driven
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let b_volts = mag(v(top_b))
let b_idle = mag(v(top_a))
let b_bottom = imag(i(vbottom))
let b_other = imag(i(va))
print b_volts >> carray.txt
print b_idle >> carray.txt
print b_bottom >> carray.txt
print b_other >> carray.txt
.endc
.end
