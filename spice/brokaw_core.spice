* Brokaw core

* Eight npn13G2 units in parallel
* Self-heating is off: each unit dissipates under 2 uW, and the thermal node stalls the operating point.
.subckt npn_oct C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 selft=0
XQ2 C B E VSS npn13G2 Nx=1 selft=0
XQ3 C B E VSS npn13G2 Nx=1 selft=0
XQ4 C B E VSS npn13G2 Nx=1 selft=0
XQ5 C B E VSS npn13G2 Nx=1 selft=0
XQ6 C B E VSS npn13G2 Nx=1 selft=0
XQ7 C B E VSS npn13G2 Nx=1 selft=0
XQ8 C B E VSS npn13G2 Nx=1 selft=0
.ends npn_oct

* Eight emitter-resistor units in series
.subckt remit_oct A B VSS
XR1 A n1 VSS rppd w=4u l=1.5u b=0 $ 4 um wide, so R2's 24 units give 2.75 kOhm for 19.6 uA legs
XR2 n1 n2 VSS rppd w=4u l=1.5u b=0
XR3 n2 n3 VSS rppd w=4u l=1.5u b=0
XR4 n3 n4 VSS rppd w=4u l=1.5u b=0
XR5 n4 n5 VSS rppd w=4u l=1.5u b=0
XR6 n5 n6 VSS rppd w=4u l=1.5u b=0
XR7 n6 n7 VSS rppd w=4u l=1.5u b=0
XR8 n7 B VSS rppd w=4u l=1.5u b=0
.ends remit_oct

* VCAS is added so that the start-up can kick the cascode bias. PDH and PDHB (high and low in
* power-down) turn every mirror off.
.subckt brokaw_core VDD VSS VB C1 C2 VCORE IB_EA IB_BUF SENSE VCAS PDH PDHB

* Emitter array of 288 npn13G2 cells
* Thirty-six octets on a 6 x 6 grid (rows A to F, columns 1 to 6), each octet a 2 x 4 block of cells,
* with a ring of dummy cells around the grid. Q1's four octets sit at B2, B5, E2 and E5, mirrored
* about both axes, so Q1 and Q2 share their centroid at the centre of the grid.

* Q1, 32 units
XQ1_B2 Q1C VB E VSS npn_oct $ 32 draws of area mismatch, half the PTAT error of 8 units
XQ1_B5 Q1C VB E VSS npn_oct
XQ1_E2 Q1C VB E VSS npn_oct
XQ1_E5 Q1C VB E VSS npn_oct

* Q2, 256 units
XQ2_A1 Q2C VB E2 VSS npn_oct
XQ2_A2 Q2C VB E2 VSS npn_oct
XQ2_A3 Q2C VB E2 VSS npn_oct
XQ2_A4 Q2C VB E2 VSS npn_oct
XQ2_A5 Q2C VB E2 VSS npn_oct
XQ2_A6 Q2C VB E2 VSS npn_oct
XQ2_B1 Q2C VB E2 VSS npn_oct
XQ2_B3 Q2C VB E2 VSS npn_oct
XQ2_B4 Q2C VB E2 VSS npn_oct
XQ2_B6 Q2C VB E2 VSS npn_oct
XQ2_C1 Q2C VB E2 VSS npn_oct
XQ2_C2 Q2C VB E2 VSS npn_oct
XQ2_C3 Q2C VB E2 VSS npn_oct
XQ2_C4 Q2C VB E2 VSS npn_oct
XQ2_C5 Q2C VB E2 VSS npn_oct
XQ2_C6 Q2C VB E2 VSS npn_oct
XQ2_D1 Q2C VB E2 VSS npn_oct
XQ2_D2 Q2C VB E2 VSS npn_oct
XQ2_D3 Q2C VB E2 VSS npn_oct
XQ2_D4 Q2C VB E2 VSS npn_oct
XQ2_D5 Q2C VB E2 VSS npn_oct
XQ2_D6 Q2C VB E2 VSS npn_oct
XQ2_E1 Q2C VB E2 VSS npn_oct
XQ2_E3 Q2C VB E2 VSS npn_oct
XQ2_E4 Q2C VB E2 VSS npn_oct
XQ2_E6 Q2C VB E2 VSS npn_oct
XQ2_F1 Q2C VB E2 VSS npn_oct
XQ2_F2 Q2C VB E2 VSS npn_oct
XQ2_F3 Q2C VB E2 VSS npn_oct
XQ2_F4 Q2C VB E2 VSS npn_oct
XQ2_F5 Q2C VB E2 VSS npn_oct
XQ2_F6 Q2C VB E2 VSS npn_oct

* R2, 24 units (2.75 kOhm, 19.6 uA per leg)
* Legs of about 20 uA, because R2's thermal noise leads the output noise and falls with R2.
XR2A E2 R2A VSS remit_oct
XR2B R2A R2B VSS remit_oct
XR2C R2B E VSS remit_oct

* R1, 72 units and a silicided end
* R1 also carries the replica's 2.4 uA. The ratio puts TC code 16 at the median of the corners'
* zero-slope codes, so the TC trim's range covers the corners and 3 sigma of mismatch either way.
XR1A E R1A VSS remit_oct
XR1B R1A R1B VSS remit_oct
XR1C R1B R1C VSS remit_oct
XR1D R1C R1D VSS remit_oct
XR1E R1D R1E VSS remit_oct
XR1F R1E R1F VSS remit_oct
XR1G R1F R1G VSS remit_oct
XR1H R1G R1H VSS remit_oct
XR1I R1H R1S VSS remit_oct

* Curvature correction
* The rsil end gives R1 over R2, and so the PTAT term, a TC near ETA k / (2 q VPTAT0), about
* 1.7e-4 per K with the model's ETA and VPTAT0. Its bend in T squared then cancels the T ln(T)
* bow of VBE at T0. R1 lost 8 units to keep its total.
XR1S1 R1S R1T1 VSS rsil w=2u l=31u b=0 $ wide against the contacts' spread
XR1S2 R1T1 R1T2 VSS rsil w=2u l=31u b=0
XR1S3 R1T2 R1T3 VSS rsil w=2u l=31u b=0
XR1S4 R1T3 VSS VSS rsil w=2u l=31u b=0

* Lead capacitor across the upper divider
* The 288 emitter cells put about 0.9 pF on VB, which with the divider's 29 kOhm at the tap left
* a pole near 6 MHz and 55 degrees of core-loop margin at ff_hot. XCFF nearly compensates the divider.
XCFF VCORE VB cap_cmim w=51u l=51u $ about 4 pF

* Collector leakage balance
* Above 100 C Q2's 256 units leak several nA from collector to substrate, far more than Q1's 32.
* The difference reaches the collector loads as a PTAT error and bends VB up at 125 C. These
* devices are held off, and their collector junctions add the missing leakage on Q1's side.
* Many smaller devices did the same at DC, but lost the high wrong state or the TC sweep below code 2.
XQL1 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0 $ 24 wide devices
XQL2 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL3 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL4 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL5 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL6 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL7 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL8 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL9 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL10 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL11 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL12 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL13 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL14 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL15 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL16 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL17 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL18 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL19 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL20 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL21 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL22 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL23 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0
XQL24 Q1C VSS VSS VSS npn13G2 Nx=16 selft=0

* Collector cascodes, VCE near 0.8 V
XMC1 C1 VCAS Q1C VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ half of XMC2, so Q1C sits one delta-VBE lower and Q1 and Q2 see the same VCE
XMC2 C2 VCAS Q2C VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.2u pd=21.6u $ weak inversion at 20 uA, about 0.7 V of VGS, widened with the leg current to keep 1 uA/um

* The collector loads and their taps are in tc_trim.

* Bias leg Q3, about 4 uA
XQ3A Q3C VB E3 VSS npn13G2 Nx=1 selft=0
XQ3B Q3C VB E3 VSS npn13G2 Nx=1 selft=0
XQ3C Q3C VB E3 VSS npn13G2 Nx=1 selft=0
XQ3D Q3C VB E3 VSS npn13G2 Nx=1 selft=0
XR3 E3 VSS VSS rhigh w=1u l=60u b=0 $ about 90 kOhm, 4 uA at VB = 1.04 V
XMC3 PB VCAS Q3C VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds Q3 under 1.4 V of VCE

* Base-current replica
* QX copies four of Q1's units, and QR carries that current with its base fed from the diode MPD
* alone, so MPD's current is the base current of four units. MPM copies it into VB, and the
* divider carries almost none of the bases' current, whose rise with temperature no
* single-temperature trim can remove.
* MPM returns its current through the diode MPK, which takes MPM's headroom once VB rises to about
* VDD - 1.2 V. Above that the return falls as VB rises. Without MPK, QX's current and MPM's return
* grew together with VB and held it up, and the operating point was lost from the high wrong state.
XQXA XC VB E VSS npn13G2 Nx=1 selft=0 $ same VBE and density as Q1, 2.4 uA into R1
XQXB XC VB E VSS npn13G2 Nx=1 selft=0
XQXC XC VB E VSS npn13G2 Nx=1 selft=0
XQXD XC VB E VSS npn13G2 Nx=1 selft=0
XMCX RE VCAS XC VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds QX's VCE near Q1's
XQRA RC RB RE VSS npn13G2 Nx=1 selft=0
XQRB RC RB RE VSS npn13G2 Nx=1 selft=0
XQRC RC RB RE VSS npn13G2 Nx=1 selft=0
XQRD RC RB RE VSS npn13G2 Nx=1 selft=0
XMPC RC RC VDD VDD sg13_hv_pmos w=24u l=1u ng=2 as=5.6p ad=3.36p ps=35.2u pd=17.7u $ near MPD's current density, so QR's VCE is about its own VBE
XMPD RB RB VDD VDD sg13_hv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ carries only QR's base current, a few nA, small so that its gate settles within microseconds
XMPM MK RB VDD VDD sg13_hv_pmos w=11.4u l=2u ng=19 as=2.17p ad=2.17p ps=22.9u pd=22.9u $ 19 fingers of MPD's size, for the bases of Q1, Q2, Q3 and QX
XMPK VB VB MK VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bulk on VDD, so its body effect holds MK about 1.05 V above VB, which still leaves MPM 0.62 V of VDS at ss_cold

* PMOS mirrors, long L for matching
XMP3 PB PB VDD VDD sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 4 uA diode, long L against mismatch of the bias copies
XMPEA IB_EA PB VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 2 uA to the error amplifier
XMPBUF IB_BUF PB VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 2 uA to the buffer
XMPCAS VCAS PB VDD VDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 2 uA into the cascode bias stack
XMPSEN SENSE PB VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA tells the start-up that the bias leg conducts

* Cascode bias, VGS plus VBE plus 1.2 times the bias leg's emitter voltage
* RCB is 2.4 units of R3 and carries half of Q3's current, so CB2 sits at 1.2 (VB - VBE3). This
* rising step in place of a second VBE holds VCAS nearly flat over the corners (two VBE spread it
* by 0.5 V). The factor was 1.5, which left XMPCAS 41 mV above saturation at ss, 125 C and 2.7 V,
* and TC code 31 lifts VB by about 27 mV more.
XMCD VCAS VCAS CB1 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same density as XMC2 and XMC3
XQCB1 CB1 CB1 CB2 VSS npn13G2 Nx=1 selft=0
XRCB1 CB2 RCBA VSS rhigh w=1u l=60u b=0 $ R3's unit, so CB2 tracks E3 over process
XRCB2 RCBA RCBB VSS rhigh w=1u l=60u b=0
XRCB3 RCBB VSS VSS rhigh w=1u l=24u b=0 $ 0.4 of a unit

* Power-down
* With VCAS at VSS the cascodes stop every leg, Q3's too, so the PB diode carries no current and
* its copies to the error amplifier, the buffer, the cascode bias and the start-up's sense carry
* only its leakage. Neither PB nor RB has a pull-up: each one lost the operating point from the
* high wrong state (doc/failures.md), and each pA that a pull-up leaked into RB took 19 pA from
* MPM's copy of the base current. The replica's mirror stops with QX and QR.
XMNVC VCAS PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascodes off, so no leg conducts

.ends brokaw_core
