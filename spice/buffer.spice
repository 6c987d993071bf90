* Output buffer
* FB is the feedback sense, tied to OUT at the VREF pin so that a bench can break the loop.
* PDH and PDHB (high and low in power-down) turn the bias off and hold OUT at VSS.
.subckt buffer VDD VSS IN OUT IB FB PDH PDHB

* bias mirrors
XNB1 IB IB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; IB diode, two units, long L for accuracy
XNB2 IB IB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB3 PB IB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of IB to the PMOS leg
XPB PB PB VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA unit

* headroom replica
* The tail and the pull-up take their bias through a copy of the tail and one input device.
* Below about 1.9 V of VDD the copy starves before the real pair does, so the buffer cannot drive
* VREF while its input stage has no headroom. The core loop can ring on a slow supply ramp while Q1
* is near saturation below 1.9 V at ff_hot, and VREF must not follow it.
XPTR TR PB VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA, same density as the tail
XPIR GR IN TR TR sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 times the pair's density, so the buffer waits for about 1.9 V of VDD
XNR GR GR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR2 PBG GR VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBG PBG PBG VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA unit for the tail and the pull-up

* input stage
XPT TAIL PBG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=1.88p ad=1.52p ps=11.88u pd=9.76u ; 2 uA tail, slew 0.1 V/us into Cc
XPF1 DA FB TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=9.2p ad=8.4p ps=52.6u pd=48.2u ; well at TAIL for headroom, near weak inversion for gm
XPF2 DA FB TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=9.2p ad=8.4p ps=52.6u pd=48.2u
XPI1 X1 IN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=9.2p ad=8.4p ps=52.6u pd=48.2u ; gm near 20 uS a side at 1 uA
XPI2 X1 IN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=9.2p ad=8.4p ps=52.6u pd=48.2u
XNL1 DA DA VSS VSS sg13_hv_nmos w=48u l=8u ng=8 as=9.18p ad=8.16p ps=62.1u pd=54.7u ; long and wide against 1/f noise
XNL2 X1 DA VSS VSS sg13_hv_nmos w=48u l=8u ng=8 as=9.18p ad=8.16p ps=62.1u pd=54.7u

* output stage
* The pull-up slews VREF four times faster than the Miller capacitor lets VREF - X1 grow, so X1
* reaches the on-level of XNO while VREF is still below 0.8 V and the loop, not the pull-up,
* ends the rise.
XNO OUT X1 VSS VSS sg13_hv_nmos w=80u l=1u ng=40 as=16.2p ad=15.2p ps=104.8u pd=95.2u ; 36 uA, high gm for the second pole
XPO OUT PBG VDD VDD sg13_hv_pmos w=144u l=1u ng=36 as=29.2p ad=27.4p ps=173.5u pd=157u ; 36 uA class-A pull-up, 4 uA below its first size to pay for the base-current replica

* output sink
* Holds VREF at VSS while the replica keeps the pull-up off (VCORE near VDD, or VDD short of
* headroom). Without it the pull-up's leakage takes VREF to VDD, and the Miller slew back down
* takes over 40 us at ss_cold.
XNK OUT IB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA

* compensation
XRZ X1 ZC VSS rppd w=1u l=20u ; 5.2 kOhm, above 1/gm of XNO, left-half-plane zero
XCC1 ZC OUT cap_cmim w=58u l=58u ; 4 x 5 pF, unity gain near 190 kHz
XCC2 ZC OUT cap_cmim w=58u l=58u
XCC3 ZC OUT cap_cmim w=58u l=58u
XCC4 ZC OUT cap_cmim w=58u l=58u

* power-down
* The three bias mirrors are switched off at their gates, and OUT is held at VSS, so that a
* regulator never sees a floating reference.
XNPIB IB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; IB mirror off
XPPB PB PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; PB mirror off
XPPBG PBG PDHB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail and pull-up off
XNVS OUT PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 100 pF to VSS in about 1 us
.ends buffer
