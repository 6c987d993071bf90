* Error amplifier

* PDH and PDHB (high and low in power-down) switch the amplifier off with OUT at VSS.
.subckt error_amp VDD VSS INP INN OUT IB PDH PDHB

* Bias diode, IB about 2 uA
XMNB IB IB VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for accurate copies

* Tail, 2 uA
XMNT TAIL IB VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA a side

* Input pair, near weak inversion at the sense-node common mode
* The offset reaches VB and the TC trim reads it as PTAT, so the pair carries most of the matching area.
XMN1 X INP S1 VSS sg13_hv_nmos w=80u l=5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.0u $ 400 um2, 0.5 mV of offset sigma; 0.6 pF of gate load on each sense node
XMN2 Y INN S2 VSS sg13_hv_nmos w=80u l=5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.0u

* Degeneration, sets gm near 19 uS
* rhigh falls with temperature and so holds the gm up at ff_hot, which keeps VREF's overshoot on the
* fast supply ramp near 2 mV there (rppd, though better matched, let it reach 6 mV).
XRS1 S1 TAIL VSS rhigh w=4u l=55.3u b=0 $ 20 kOhm, four times the width of the 1 um unit, so 0.1 mV of offset sigma
XRS2 S2 TAIL VSS rhigh w=4u l=55.3u b=0

* Mirror load
XMP1 Y Y VDD VDD sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ low gm (7 uS), so its mismatch reaches the input at about a third; pole near 2.4 MHz
XMP2 X Y VDD VDD sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* Output stage, 9 uA with the divider current
* X sits about 0.17 V above Y, because XMPO runs at a lower VSG than the long mirror. The 5 um pair
* turns this into about -0.3 mV of systematic offset, the same on every part.
XMPO OUT X VDD VDD sg13_hv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122u pd=81.5u $ high gm for the output pole into the divider and XCFF
XMNL OUT IB VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 4 uA sink, so the output device carries about 9 uA with the divider

* Miller compensation with nulling resistor
XRZ X ZS VSS rhigh w=1u l=45u b=0 $ 64 kOhm, zero near 0.6 MHz at tt, which returns the phase lost to the pair's gate load behind the tap trees
XCC XZ OUT cap_cmim w=57.7u l=57.7u $ about 5 pF, core loop crossing near 0.9 MHz at tt

* Supply-ramp balance
* X follows VDD, so on a supply ramp the Miller capacitor draws Cc dVDD/dt from X, and the pair
* has to unbalance to supply it (VB rose about 30 mV on the 10 us ramp at ff_hot). This branch
* draws half as much from the diode side, which the mirror returns to X. The resistor must stay
* above 1/gm of the diode (150 kOhm), or the branch shunts the mirror within the loop's band.
* A full-size branch makes the core toggle with the kick at ss_cold.
XRY Y YR VSS rhigh w=1u l=167u b=0 $ 240 kOhm, 0.6 us with the capacitor
XCY YR VSS cap_cmim w=40.8u l=40.8u $ about 2.5 pF, half of XCC

* Power-down
* The transmission gate in series with XRZ opens in power-down, so XCC keeps its working charge
* while OUT is held at VSS. At the wake X takes about the value it ran at, XMPO conducts at once,
* and OUT comes up with the kick (doc/failures.md). X itself is held at VDD, so that XMPO cannot
* fight the pull-down.
XMNPB IB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bias diode off
XMPPY Y PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror off
XMPPX X PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output device off
XMPPC XZ PDH ZS VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 2 kOhm on top of the 64 kOhm of XRZ
XMNPC XZ PDHB ZS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ conducts where X is too low for the PMOS alone, on a supply ramp below 2 V
XMNPO OUT PDH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VCORE to VSS through about 9 pF of XCC and XCFF in under 1 us
.ends error_amp
