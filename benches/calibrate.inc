* vectors made in the const plot stay visible from every later plot, so the bench's own analyses still reach them
setplot const
let cal_valid = 1

* entries start below the floor, so a code whose db() fails on a zero output still voids the run
let cal_gain = vector(8) * 0 - 1000

* s21 at 1 GHz for every code
foreach cal_index 0 1 2 3 4 5 6 7
  alter vcode dc = $cal_index
  ac lin 1 1e9 1e9
  let cal_gain[$cal_index] = db(2 * v(port2))
end

* finite and above -100 dB, else no code is picked
* a gain minus itself is nan, not 0, when the gain is infinite or nan
foreach cal_index 0 1 2 3 4 5 6 7
  if (cal_gain[$cal_index] < -100) | (cal_gain[$cal_index] - cal_gain[$cal_index] ne 0)
    echo "calibration void: code $cal_index has no finite gain above -100 dB"
    let cal_valid = 0
  end
end

* nearest to 11.5 dB
* a later code must be nearer by more than 1e-9 dB, so a tie that the simulator's roundoff splits still goes to the lower code
if cal_valid
  setplot const
  let cal_code = 0
  foreach cal_index 1 2 3 4 5 6 7
    if abs(cal_gain[$cal_index] - 11.5) < abs(cal_gain[cal_code] - 11.5) - 1e-9
      let cal_code = $cal_index
    end
  end
  alter vcode dc = $&cal_code
  print cal_code
else
  * an undefined vector is an ngspice error, which voids the run
  let cal_code = cal_void_no_usable_gain
end
