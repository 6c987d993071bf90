Power-down and wake at code 16
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Tighter charge and truncation-error tolerances, because the wake from the zero state otherwise
* stops the transient with a collapsed time step
.option chgtol=1e-16
.options trtol=1

.include $ROOT/benches/include/opcheck.inc

.save v(vref) v(pd) i(vdd) i(vddd)

.control
* Raise PD at 5 us and lower it at 35 us, with 10 ns edges, and end 50 us after the wake, the
* longest wake that the wake_settle row allows
alter @vpd[pwl] = [ 0 0 5u 0 5.01u 1 35u 1 35.01u 0 ]
* Steps of up to 200 ns: against 20 ns, the wake moved by under 0.06 us and the overshoot by 10 uV
* at tt, ss_cold and ff_hot (`signoff sim` of this deck), in about 60% of the time
tran 10n 85u 0 200n

* Stop when the transient did not reach its end
let time_end = time[length(time) - 1]
if time_end < 85u - 1n
  echo "powerdown: transient stopped at $&time_end s, no figure"
  quit 1
end

* Supply current into the macro
let idd = -(i(vdd) + i(vddd))

* Write VREF, PD and the supply current on a 0.2 us grid for the datasheet
set tranplot = $curplot
setplot new
compose time_grid start=0 stop=85u step=0.2u
setscale time_grid
let vref_grid = interpolate({$tranplot}.v(vref))
let pd_grid = interpolate({$tranplot}.v(pd))
let idd_grid = interpolate({$tranplot}.idd)
set wr_singlescale
wrdata powerdown.txt vref_grid pd_grid idd_grid
setplot $tranplot

* Current and VREF over the last 15 us of power-down
meas tran idd_pd avg idd from=20u to=35u > /dev/null
let vref_abs = abs(v(vref))
meas tran vref_pd max vref_abs from=20u to=35u > /dev/null
let pd_current_na = idd_pd * 1e9
let pd_vref_mv = vref_pd * 1e3

* Check that VREF returns to its operating point
meas tran final avg v(vref) from=80u to=85u > /dev/null
let miss = abs(final - $vref_op)
if miss > 1.2m
  echo "powerdown: VREF ends $&miss V from its operating point after the wake, no figure"
  quit 1
end

* Time the wake from the falling edge of PD
let error = abs(v(vref) - final)
meas tran t_settle when error=1.2m cross=last from=35u to=85u > /dev/null
let wake_settle_us = (t_settle - 35u) * 1e6

* Largest excursion above the final value after the wake, zero when VREF never passes it
meas tran vref_peak max v(vref) from=35u to=85u > /dev/null
let wake_overshoot_mv = (vref_peak - final) * 1e3
if wake_overshoot_mv < 0
  let wake_overshoot_mv = 0
end

echo "pd_current_na = $&pd_current_na"
echo "pd_vref_mv = $&pd_vref_mv"
echo "wake_settle_us = $&wake_settle_us"
echo "wake_overshoot_mv = $&wake_overshoot_mv"

.endc
.end
