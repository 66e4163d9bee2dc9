LNA trim mirror in place, transient of a trim-code step or an output step and back

* supply, the bias sink's current out of the reference diode, rfout held at the output device's VGS
vdd vdd 0 {vdd}
vss vss 0 0
isink reference 0 @sink@
vrfout rfout 0 @rfout@

* state a holds before the first edge and after the second, state b between them
* the parameter state picks the dc levels of the operating points
.param state=0
.param first=@first@ second=@second@ edge=@edge@
.param code_a=@code_a@ code_b=@code_b@ offset_a=@offset_a@ offset_b=@offset_b@
.func bit(value, n) {floor(value / pow(2, n)) - 2 * floor(value / pow(2, n + 1))}
.param a0={vdd*bit(code_a, 0)} a1={vdd*bit(code_a, 1)} a2={vdd*bit(code_a, 2)}
.param b0={vdd*bit(code_b, 0)} b1={vdd*bit(code_b, 1)} b2={vdd*bit(code_b, 2)}

* each bit ramps on its own, because the floor() of the usual code sources would switch in zero time
vtrim0 trim0 0 dc {a0 + state*(b0 - a0)} pwl(0 {a0} {first} {a0} {first + edge} {b0} {second} {b0} {second + edge} {a0})
vtrim1 trim1 0 dc {a1 + state*(b1 - a1)} pwl(0 {a1} {first} {a1} {first + edge} {b1} {second} {b1} {second + edge} {a1})
vtrim2 trim2 0 dc {a2 + state*(b2 - a2)} pwl(0 {a2} {first} {a2} {first + edge} {b2} {second} {b2} {second + edge} {a2})

* the mirror's current is read in the source that steps its out node below the source diode
vstep diode out dc {offset_a + state*(offset_b - offset_a)}
+ pwl(0 {offset_a} {first} {offset_a} {first + edge} {offset_b} {second} {offset_b} {second + edge} {offset_a})

xdut reference trim0 trim1 trim2 out diode rfout vdd vss @dut@

.control
set num_threads=1
set numdgt=10

* settled current of state b, then of state a, which the record starts from
foreach value 1 0
  alterparam state = $value
  reset
  op
  let state$value = i(vstep)
  print state$value >> settled.txt
end

tran @tstep@ @tstop@ 0 @tstep@
linearize i(vstep) v(out) v(xdut.trim_gate)
set wr_singlescale
set wr_vecnames
wrdata tran.txt i(vstep) v(out) v(xdut.trim_gate)
.endc
.end
