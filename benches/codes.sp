DC sweep of the 32 trim codes
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.include $ROOT/benches/include/dc_limit.inc

.control
* One sweep from code 0 to 31, so that only its first point is a fresh, gmin-stepped solution
save v(vref) @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]
dc vcode 0 31 1

* Stop when the sweep ends early
* A failed point ends the sweep, and an index past the end would repeat the last value.
let points = length(v(vref))
if points < 32
  echo "codes: sweep short, $&points of 32 points, no table"
  quit 1
end

* The operating-point check reads the point at code 16
set check_index = 16
.include $ROOT/benches/include/sweepcheck.inc

* The sweep's scale is the code
let vref_code = v(vref)
wrdata codes.txt vref_code
echo "codes: table written"
.endc
.end
