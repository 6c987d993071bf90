Settling of VREF after a TC code step
.include $ROOT/spice/heron_trim.spice
* Macro with PD tied low
x1 vdd 0 vddd trim4 trim3 trim2 trim1 trim0 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 0 vref heron_trim
Cload vref 0 100p
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Gain code 16 through 1 kOhm
Rt4 vddd trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* Step the TC code from 16 to 0, up to 31 and back to 0, 40 us apart
* The bits have their own PWL sources with 10 ns edges. The B-source drivers of the other benches
* stop this transient at ss_cold with a collapsed time step as soon as their input moves, and
* the 0 to 31 step needs the looser truncation error and the 10 ns limit.
Vk4 k4 0 pwl(0 {vddd} 20u {vddd} 20.01u 0 60u 0 60.01u {vddd} 100u {vddd} 100.01u 0)
Vk3 k3 0 pwl(0 0 60u 0 60.01u {vddd} 100u {vddd} 100.01u 0)
Vk2 k2 0 pwl(0 0 60u 0 60.01u {vddd} 100u {vddd} 100.01u 0)
Vk1 k1 0 pwl(0 0 60u 0 60.01u {vddd} 100u {vddd} 100.01u 0)
Vk0 k0 0 pwl(0 0 60u 0 60.01u {vddd} 100u {vddd} 100.01u 0)
Rk4 k4 tctrim4 1k
Rk3 k3 tctrim3 1k
Rk2 k2 tctrim2 1k
Rk1 k1 tctrim1 1k
Rk0 k0 tctrim0 1k

.include $ROOT/benches/include/opcheck.inc

.option chgtol=1e-16 trtol=1
.save v(vref)

.control
tran 20n 140u 0 10n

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
