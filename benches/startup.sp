Start-up from a 10 us supply ramp, VDDD late
.include $ROOT/benches/include/macro.inc

* Tighter charge tolerance: the HBT otherwise stops with 'timestep too small' mid-ramp
.option chgtol=1e-16
* VDD ramps first and VDDD follows 20 us later, so the macro must start with its trim inputs unpowered
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 20u 0 22u {vddd})

.include $ROOT/benches/include/opcheck.inc

.save v(vref) v(vdd) v(x1.xref.vb) v(x1.xref.xcore.q1c) v(x1.xref.xcore.e) v(x1.xref.xcore.q2c)
+ v(x1.xref.xcore.e2) v(x1.xref.xcore.q3c) v(x1.xref.xcore.e3) v(x1.xref.xcore.cb1) v(x1.xref.xcore.cb2)
+ v(x1.xref.xcore.xc) v(x1.xref.xcore.rc) v(x1.xref.xcore.re)
+ @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]

.control
tran 10n 100u 0 20n

* Stop when the transient did not reach its end
let time_end = time[length(time) - 1]
if time_end < 100u - 1n
  echo "startup: transient stopped at $&time_end s, no figure"
  quit 1
end

* Check that VREF ends at the operating point
let error = abs(v(vref) - $vref_op)
meas tran error_end avg error from=95u to=100u > /dev/null
if error_end > 1.2m
  echo "startup: VREF ends $&error_end V from its operating point, no figure"
  quit 1
end

* Settling from the start of the ramp
meas tran settle when error=1.2m cross=last > /dev/null
let settle_us = settle * 1e6

* Largest excursion above the final value, zero when VREF never passes it
let overshoot_mv = (vecmax(v(vref)) - $vref_op) * 1e3
if overshoot_mv < 0
  let overshoot_mv = 0
end

* Start-up current once settled
let kick = abs(@n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids]) + abs(@n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids])
meas tran kick_end avg kick from=90u to=100u > /dev/null
let kick_na = kick_end * 1e9

* Highest VCE of every npn13G2
let vce1 = v(x1.xref.xcore.q1c) - v(x1.xref.xcore.e)
let vce2 = v(x1.xref.xcore.q2c) - v(x1.xref.xcore.e2)
let vce3 = v(x1.xref.xcore.q3c) - v(x1.xref.xcore.e3)
let vce4 = v(x1.xref.xcore.cb1) - v(x1.xref.xcore.cb2)
let vce5 = v(x1.xref.xcore.xc) - v(x1.xref.xcore.e)
let vce6 = v(x1.xref.xcore.rc) - v(x1.xref.xcore.re)
let vce_max_v = vecmax(vce1)
foreach vce vce2 vce3 vce4 vce5 vce6
  if vecmax($vce) > vce_max_v
    let vce_max_v = vecmax($vce)
  end
end

echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "kick_na = $&kick_na"
echo "vce_max_v = $&vce_max_v"

* Write VREF and VDD on a 0.2 us grid for the datasheet
* The transient holds several thousand points, so it is resampled to keep the table small.
set tranplot = $curplot
setplot new
compose time_grid start=0 stop=100u step=0.2u
setscale time_grid
let vref_grid = interpolate({$tranplot}.v(vref))
let vdd_grid = interpolate({$tranplot}.v(vdd))
set wr_singlescale
wrdata startup.txt vref_grid vdd_grid
.endc
.end
