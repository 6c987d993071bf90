* level_shift

* One bit: VDDD buffer, gated cross-coupled latch, VDD output inverters
.subckt level_shift_bit VDD VDDD VSS A T TB PRESENT FORCE_LOW FORCE_HIGH

* Buffer the input in the VDDD domain
Xinv1n an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv1p an A VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv2n ap an VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv2p ap an VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull down the latch while VDDD is up
* PRESENT keeps the floating VDDD nodes from fighting the forced state.
* Wide input devices sink 8 times the pull-up current at 1.08 V and -40 C
Xdown1 qb ap mid1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgate1 mid1 PRESENT VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdown2 q an mid2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xgate2 mid2 PRESENT VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cross-coupled pull-ups
* Long and narrow so that the input devices win at every corner
Xup1 q qb VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xup2 qb q VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Force the latch while VDDD is absent
* Both nodes carry one device so that their loads match
Xforcel q FORCE_LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xforceh qb FORCE_HIGH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive the transmission-gate gates
* Sized for 50 fF, under 4 ns from input to output at every corner
Xtn T qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtp T qb VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xtbn TB q VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtbp TB q VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends level_shift_bit

* A4..A0 carry the gain code to T and TB, K4..K0 the TC code to U and UB, and PD the power-down
* request to PDH (high in power-down) and PDHB.
.subckt level_shift VDD VDDD VSS A4 A3 A2 A1 A0 T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
+ K4 K3 K2 K1 K0 U4 U3 U2 U1 U0 UB4 UB3 UB2 UB1 UB0 PD PDH PDHB

* Detect a missing VDDD
* The pull-up gates sit on VDDD. They conduct fully only while VDDD is absent, and about 31 nA
* flows through the sense device in normal operation (tt). The detector also runs in power-down,
* so the chain is long enough to keep within the power-down current.
Xpull1 sense VDDD pull1 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull2 pull1 VDDD pull2 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull3 pull2 VDDD pull3 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull4 pull3 VDDD pull4 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull5 pull4 VDDD pull5 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull6 pull5 VDDD pull6 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull7 pull6 VDDD pull7 VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpull8 pull7 VDDD VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Long sense device puts the trip point at 0.7 to 0.8 V of VDDD against the weaker chain
Xsense sense VDDD VSS VSS sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold the sense node up on a fast supply ramp
* The long chain alone lags a 10 us ramp and left the latches unforced at ff_hot, which raised the
* start-up overshoot. The capacitor lifts the sense node with VDD. It also slows the release once
* VDDD is up, so valid codes can arrive up to about 4 us after VDDD at ss_cold, which is accepted
* because the latches hold code 16 and PD low until then.
XCS sense VDD cap_cmim w=11.5u l=11.5u $ about 0.2 pF

* Buffer the detector
Xdet1n early sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdet1p early sense VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdet2n absent early VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdet2p absent early VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xdet3n present absent VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdet3p present absent VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shift the gain bits
* Without VDDD every latch is forced to code 16, so both tap trees stay connected.
Xbit4 VDD VDDD VSS A4 T4 TB4 present VSS absent level_shift_bit
Xbit3 VDD VDDD VSS A3 T3 TB3 present absent VSS level_shift_bit
Xbit2 VDD VDDD VSS A2 T2 TB2 present absent VSS level_shift_bit
Xbit1 VDD VDDD VSS A1 T1 TB1 present absent VSS level_shift_bit
Xbit0 VDD VDDD VSS A0 T0 TB0 present absent VSS level_shift_bit

* Shift the TC bits
Xtcbit4 VDD VDDD VSS K4 U4 UB4 present VSS absent level_shift_bit
Xtcbit3 VDD VDDD VSS K3 U3 UB3 present absent VSS level_shift_bit
Xtcbit2 VDD VDDD VSS K2 U2 UB2 present absent VSS level_shift_bit
Xtcbit1 VDD VDDD VSS K1 U1 UB1 present absent VSS level_shift_bit
Xtcbit0 VDD VDDD VSS K0 U0 UB0 present absent VSS level_shift_bit

* Shift the power-down request
* Without VDDD the latch reads PD low, so the macro runs before the logic supply is up.
Xpdbit VDD VDDD VSS PD PDH PDHB present absent VSS level_shift_bit
.ends level_shift
