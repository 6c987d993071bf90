* Operating-point check on one point of a sweep
* Include it in a control block right after a DC sweep that passes the deck's operating point and
* saves v(vref) and both kick currents. The point of index check_index (0, the first, unless the
* deck sets it) stands in for a separate op, which would cost a second gmin-stepped solution.
if $?check_index = 0
  set check_index = 0
end
let vref_op = v(vref)[$check_index]
let kick_all = abs(v(@n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids])) + abs(v(@n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]))
let kick_op = kick_all[$check_index]
echo "opcheck: VREF $&vref_op V, start-up current $&kick_op A"
if abs(vref_op - 1.2) > 0.05 | kick_op > 1e-7
  echo "opcheck: operating point out of bounds, no figure"
  quit 1
end
