DC sweep of the 32 trim codes
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.control
* Walk the code from 16 down to 0 and back up to 31
save v(vref) @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]
dc vcodewalk 0 47 1
.include $ROOT/benches/include/sweepcheck.inc

* Stop when the walk ends early
* A failed point ends the sweep, and an index past the end would repeat the last value.
let walk = v(vref)
set walkplot = $curplot
let points = length(walk)
if points < 48
  echo "codes: walk short, $&points of 48 points, no table"
  quit 1
end

* Take codes 16 to 0 from the way down and 17 to 31 from the way up
setplot new
let code = vector(32)
let vref_code = vector(32)
let k = 0
while k < 32
  let index = 16 + k
  if k < 17
    let index = 16 - k
  end
  let vref_code[k] = {$walkplot}.walk[index]
  let k = k + 1
end
setscale code
wrdata codes.txt vref_code
echo "codes: table written"
.endc
.end
