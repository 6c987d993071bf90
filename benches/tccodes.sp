DC sweep of the 32 TC codes
.include $ROOT/benches/include/macro.inc
* The caller places .param gain_code=N ahead of this deck.
.csparam gain_code={gain_code}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.control
* Hold the gain code, then walk the TC code from 16 down to 0 and back up to 31
alter vcode dc = $&gain_code
save v(vref) v(x1.xref.vb) @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]
dc vtcwalk 0 47 1
.include $ROOT/benches/include/sweepcheck.inc

* Stop when the walk ends early
let walk = v(vref)
let walk_vb = v(x1.xref.vb)
set walkplot = $curplot
let points = length(walk)
if points < 48
  echo "tccodes: walk short, $&points of 48 points, no table"
  quit 1
end

* Take codes 16 to 0 from the way down and 17 to 31 from the way up
setplot new
let code = vector(32)
let vref_code = vector(32)
let vb_code = vector(32)
let k = 0
while k < 32
  let index = 16 + k
  if k < 17
    let index = 16 - k
  end
  let vref_code[k] = {$walkplot}.walk[index]
  let vb_code[k] = {$walkplot}.walk_vb[index]
  let k = k + 1
end
setscale code
wrdata tccodes.txt vref_code
wrdata tccodes_vb.txt vb_code
echo "tccodes: tables written"
.endc
.end
