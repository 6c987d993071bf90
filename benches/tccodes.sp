DC sweep of the 32 TC codes
.include $ROOT/benches/include/macro.inc
* The caller places .param gain_code=N ahead of this deck.
.csparam gain_code={gain_code}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.control
* Hold the gain code, then sweep up and down from TC code 16
* Each TC step falls back to gmin stepping (see doc/failures.md, slow DC solutions), and two
* halves from code 16 have always reached both ends, where a walk through code 0 has not.
alter vcode dc = $&gain_code
save v(vref) v(x1.xref.vb) @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]
dc vtccode 16 31 1
.include $ROOT/benches/include/sweepcheck.inc
let up = v(vref)
let up_vb = v(x1.xref.vb)
set upplot = $curplot
dc vtccode 16 0 -1
let down = v(vref)
let down_vb = v(x1.xref.vb)
set downplot = $curplot

* Stop when a half of the sweep ends early
let up_points = length({$upplot}.up)
let down_points = length({$downplot}.down)
if up_points < 16 | down_points < 17
  echo "tccodes: sweep short, $&up_points of 16 points up and $&down_points of 17 down, no table"
  quit 1
end

* Join both halves in code order
setplot new
let code = vector(32)
let vref_code = vector(32)
let vb_code = vector(32)
let k = 0
while k < 16
  let vref_code[k] = {$downplot}.down[16 - k]
  let vref_code[k + 16] = {$upplot}.up[k]
  let vb_code[k] = {$downplot}.down_vb[16 - k]
  let vb_code[k + 16] = {$upplot}.up_vb[k]
  let k = k + 1
end
setscale code
wrdata tccodes.txt vref_code
wrdata tccodes_vb.txt vb_code
echo "tccodes: tables written"
.endc
.end
