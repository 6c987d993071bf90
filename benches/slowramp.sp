Start-up from a 1 ms supply ramp
.include $ROOT/benches/include/macro.inc

* Tighter charge tolerance: the HBT otherwise stops with 'timestep too small' mid-ramp
.option chgtol=1e-16
* Tighter truncation-error control: with the default trtol=7 the step collapses in Q1 as the core
* starts near 1.7 V at ss_cold
.option trtol=1
Vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 1m {vddd})

.include $ROOT/benches/include/opcheck.inc

.save v(vref)

.control
tran 200n 1.1m 0 1u

* Stop when the transient did not reach its end
let time_end = time[length(time) - 1]
if time_end < 1.1m - 1n
  echo "slowramp: transient stopped at $&time_end s, no figure"
  quit 1
end

* Check that VREF ends at the operating point
let error = abs(v(vref) - $vref_op)
meas tran error_end avg error from=1.09m to=1.1m > /dev/null
if error_end > 1.2m
  echo "slowramp: VREF ends $&error_end V from its operating point, no figure"
  quit 1
end

* Largest excursion above the final value, zero when VREF never passes it
let overshoot_mv = (vecmax(v(vref)) - $vref_op) * 1e3
if overshoot_mv < 0
  let overshoot_mv = 0
end

* Settling from the end of the ramp; a VREF already settled by then counts as zero
meas tran settle when error=1.2m cross=last > /dev/null
let settle_us = (settle - 1m) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
