DC sweep of a stretch of TC codes
.include $ROOT/benches/include/macro.inc
* The caller places .param gain_code, tc_first, tc_last and tc_step ahead of this deck, and sets
* table_file in a control block of its own.
.csparam gain_code={gain_code}
.csparam tc_first={tc_first}
.csparam tc_last={tc_last}
.csparam tc_step={tc_step}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

.include $ROOT/benches/include/dc_limit.inc

.control
* Hold the gain code and step the TC code from the first to the last of the stretch
alter vcode dc = $&gain_code
save v(vref) @n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids] @n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]
let points = 0
dc vtccode $&tc_first $&tc_last $&tc_step

* Stop when the stretch ends early or never starts
* A sweep that fails leaves the zero above, because v(vref) does not exist.
let points = length(v(vref))
let expected = abs(tc_last - tc_first) / abs(tc_step) + 1
if points < expected
  echo "tcsegment: sweep short, $&points of $&expected points, no table"
  quit 1
end

* Refuse a wrong state on the first point, with room for the TC code's reach
let vref_first = v(vref)[0]
let kick = abs(v(@n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids])) + abs(v(@n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]))
let kick_first = kick[0]
echo "opcheck: VREF $&vref_first V, start-up current $&kick_first A"
if abs(vref_first - 1.2) > 0.1 | kick_first > 1e-7
  echo "tcsegment: operating point out of bounds, no table"
  quit 1
end
wrdata $table_file v(vref)
echo "tcsegment: table written"
.endc
.end
