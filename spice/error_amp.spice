* Error amplifier

.subckt error_amp VDD VSS INP INN OUT IB

* Bias diode, IB about 2 uA
XMNB IB IB VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for accurate copies

* Tail, 2 uA
XMNT TAIL IB VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA a side

* Input pair, wide for weak inversion at the sense-node common mode
XMN1 X INP S1 VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ VGS near 0.6 V keeps the pair saturated with 0.64 V of load drop at -40 C
XMN2 Y INN S2 VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* Degeneration, sets gm near 19 uS
XRS1 S1 TAIL VSS rhigh w=1u l=13.4u b=0 $ 20 kOhm, low enough that the mirror's noise is not amplified to the input
XRS2 S2 TAIL VSS rhigh w=1u l=13.4u b=0

* Mirror load
XMP1 Y Y VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ long L for mirror accuracy
XMP2 X Y VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* Output stage, 9 uA with the divider current
XMPO OUT X VDD VDD sg13_hv_pmos w=80u l=2u ng=4 as=21.2p ad=15.2p ps=122u pd=81.5u $ eight times the load devices, for low systematic offset
XMNL OUT IB VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 4 uA sink, so the output device carries about 9 uA with the divider

* Miller compensation with nulling resistor
XRZ X XZ VSS rhigh w=1u l=24u b=0 $ 36 kOhm, zero near 2 MHz for margin at ff_hot
XCC XZ OUT cap_cmim w=57.7u l=57.7u $ about 5 pF, core loop crossing near 1.1 MHz at tt

* Supply-ramp balance
* X follows VDD, so on a supply ramp the Miller capacitor draws Cc dVDD/dt from X, and the pair
* has to unbalance to supply it (VB rose about 30 mV on the 10 us ramp at ff_hot). This branch
* draws half as much from the diode side, which the mirror returns to X. 100 kOhm keeps it well
* above 1/gm of the diode in the loop, and a full-size branch makes the core toggle with the kick
* at ss_cold.
XRY Y YR VSS rhigh w=1u l=67u b=0 $ 100 kOhm, 0.25 us with the capacitor
XCY YR VSS cap_cmim w=40.8u l=40.8u $ about 2.5 pF, half of XCC
.ends error_amp
