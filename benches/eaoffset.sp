Error amplifier input offset
Vdd vdd 0 {vdd}
Ibias vdd ib dc 2u

* Inputs at the common mode of the sense taps
Vcm vdd cm dc 0.83
Vinn cm inn dc 0

* Divider top and lead capacitor, returned to VB
Rtop out vb 33k
Cff out vb 4p
Vvb vb 0 1.044

* Servo the input until the output sits at VCORE
* The servo gain of 1000 holds the output within a thousandth of the offset of its target, so the
* printed offset is the differential input that the core loop would leave between S1 and S2.
Vtarget target 0 1.205
Eservo inp cm target out 1000

* Powered up: PDH low, PDHB high
xea vdd 0 inp inn out ib 0 vdd error_amp

.control
op
let vos_mv = 1000 * (v(inp) - v(inn))
let vout = v(out)
let miss_mv = 1000 * abs(vout - v(target))

* Reject a run whose output did not reach its target
if miss_mv > 0.1
  echo "eaoffset: output $&vout V against 1.205 V, differential input $&vos_mv mV, no figure"
  quit 1
end
echo "vos_mv = $&vos_mv"
.endc
.end
