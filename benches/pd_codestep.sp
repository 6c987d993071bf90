Power-down pulses around trim code steps
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Tighter charge and truncation-error tolerances for the wakes: with the defaults the transient
* stopped at the first wake, and with trtol=1, as in the power-down bench, at the step from code 0
* to 31 (scratch runs of this deck at tt on 2bdfd94, whose error amplifier had an 8 um PMOS
* switch at XRZ); trtol=3 ran to the end
.option chgtol=1e-16
.options trtol=3

.include $ROOT/benches/include/opcheck.inc

.save v(vref) v(pd)

.control
* Step the code from 16 to 0 at 30 us inside a power-down from 20 to 40 us
* Then step it to 31 at 100 us and power down from 101 to 121 us, while VREF still moves
alter @vcode[pwl] = [ 0 16 30u 16 30.01u 0 100u 0 100.01u 31 ]
alter @vpd[pwl] = [ 0 0 20u 0 20.01u 1 40u 1 40.01u 0 101u 0 101.01u 1 121u 1 121.01u 0 ]
tran 10n 180u 0 20n

* Stop when the transient did not reach its end
let time_end = time[length(time) - 1]
if time_end < 180u - 1n
  echo "pd_codestep: transient stopped at $&time_end s, no figure"
  quit 1
end

* Time each wake to within 1.2 mV of the value that it ends at
meas tran final_low avg v(vref) from=95u to=100u > /dev/null
let error = abs(v(vref) - final_low)
meas tran t_low when error=1.2m cross=last from=40u to=100u > /dev/null
let wake_low_us = (t_low - 40u) * 1e6
meas tran final_high avg v(vref) from=175u to=180u > /dev/null
let error = abs(v(vref) - final_high)
meas tran t_high when error=1.2m cross=last from=121u to=180u > /dev/null
let wake_high_us = (t_high - 121u) * 1e6
meas tran peak_low max v(vref) from=40u to=100u > /dev/null
meas tran peak_high max v(vref) from=121u to=180u > /dev/null
let overshoot_low_mv = (peak_low - final_low) * 1e3
let overshoot_high_mv = (peak_high - final_high) * 1e3

echo "vref_code0 = $&final_low"
echo "vref_code31 = $&final_high"
echo "wake_code0_us = $&wake_low_us"
echo "wake_code31_us = $&wake_high_us"
echo "overshoot_code0_mv = $&overshoot_low_mv"
echo "overshoot_code31_mv = $&overshoot_high_mv"

* Write VREF and PD on a 0.2 us grid
set tranplot = $curplot
setplot new
compose time_grid start=0 stop=180u step=0.2u
setscale time_grid
let vref_grid = interpolate({$tranplot}.v(vref))
let pd_grid = interpolate({$tranplot}.v(pd))
set wr_singlescale
wrdata pd_codestep.txt vref_grid pd_grid
.endc
.end
