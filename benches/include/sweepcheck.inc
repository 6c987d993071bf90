* Operating-point check on the first point of a sweep
* Include it in a control block right after a DC sweep that starts at the deck's operating point
* and saves v(vref) and both kick currents. That first point stands in for a separate op, which
* would cost a second gmin-stepped solution.
let vref_op = v(vref)[0]
let kick_first = abs(v(@n.x1.xref.xsu.xmk.nsg13_hv_nmos[ids])) + abs(v(@n.x1.xref.xsu.xmkc.nsg13_hv_nmos[ids]))
let kick_op = kick_first[0]
echo "opcheck: VREF $&vref_op V, start-up current $&kick_op A"
if abs(vref_op - 1.2) > 0.05 | kick_op > 1e-7
  echo "opcheck: operating point out of bounds, no figure"
  quit 1
end
