Trim array alone, TAP voltage for every code
* The array's top is fed at the VCORE level through 100 Ohm, and TAP sinks the core's base current.
* Code c sets T4..T0 to its bits, so code 0 selects s31 and code 31 selects s0.

Vdd vdd 0 {vdd}
Vcore vcore 0 1.2
Rcore vcore top 100
Itap tap 0 40n

* Gate drivers at VDD levels through 1 kOhm
Vcode vcode 0 0
Bt4 a4 0 V = v(vdd) * (floor((v(vcode) + 0.5) / 16) - 2 * floor((v(vcode) + 0.5) / 32))
Bt3 a3 0 V = v(vdd) * (floor((v(vcode) + 0.5) / 8) - 2 * floor((v(vcode) + 0.5) / 16))
Bt2 a2 0 V = v(vdd) * (floor((v(vcode) + 0.5) / 4) - 2 * floor((v(vcode) + 0.5) / 8))
Bt1 a1 0 V = v(vdd) * (floor((v(vcode) + 0.5) / 2) - 2 * floor((v(vcode) + 0.5) / 4))
Bt0 a0 0 V = v(vdd) * (floor(v(vcode) + 0.5) - 2 * floor((v(vcode) + 0.5) / 2))
Bb4 b4 0 V = v(vdd) - v(a4)
Bb3 b3 0 V = v(vdd) - v(a3)
Bb2 b2 0 V = v(vdd) - v(a2)
Bb1 b1 0 V = v(vdd) - v(a1)
Bb0 b0 0 V = v(vdd) - v(a0)
Rt4 a4 t4 1k
Rt3 a3 t3 1k
Rt2 a2 t2 1k
Rt1 a1 t1 1k
Rt0 a0 t0 1k
Rb4 b4 tb4 1k
Rb3 b3 tb3 1k
Rb2 b2 tb2 1k
Rb1 b1 tb1 1k
Rb0 b0 tb0 1k

xdut top 0 tap t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd trim_array

.control
dc vcode 0 31 1

* Stop on a short sweep, which would leave the table without every code
let codes = length(v(tap))
if codes < 32
  echo "array: sweep returned $&codes of 32 codes, no figure"
  quit 1
end

wrdata array.txt v(tap)
echo "array: table written"
.endc
.end
