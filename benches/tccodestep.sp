Settling of VREF after a TC code step
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.include $ROOT/benches/include/opcheck.inc

.save v(vref)

.control
* Step the TC code from 16 to 0, up to 31 and back to 0, 40 us apart
alter @vtccode[pwl] = [ 0 16 20u 16 20.01u 0 60u 0 60.01u 31 100u 31 100.01u 0 ]
tran 20n 140u 0 50n

* Stop when the transient did not reach its end
let time_end = time[length(time) - 1]
if time_end < 140u - 1n
  echo "tccodestep: transient stopped at $&time_end s, no figure"
  quit 1
end

* Time each step to within 0.25 mV of the value that it ends at
let step_settle_us = 0
let k = 0
while k < 3
  let t_step = 20u + 40u * k
  let t_end = t_step + 40u
  let t_last = t_end - 2u
  meas tran final avg v(vref) from=$&t_last to=$&t_end > /dev/null
  let error = abs(v(vref) - final)
  meas tran error_end max error from=$&t_last to=$&t_end > /dev/null
  if error_end > 0.25m
    echo "tccodestep: VREF still moves $&error_end V at the end of step $&k, no figure"
    quit 1
  end
  meas tran t_settle when error=0.25m cross=last from=$&t_step to=$&t_end > /dev/null
  let settle_k = (t_settle - t_step) * 1e6
  echo "tccodestep: step $&k settles in $&settle_k us to $&final V"
  if settle_k > step_settle_us
    let step_settle_us = settle_k
  end
  let k = k + 1
end
echo "step_settle_us = $&step_settle_us"
.endc
.end
