* Start-up

* CAS is added because the cascode bias needs the kick too. PDH (high in power-down) holds the kick off.
.subckt startup VDD VSS SENSE KICK CAS PDH

* Sense diode, 1 uA copy of the bias leg
XMSD SENSE SENSE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long L, sets the release threshold near 1 uA

* Release device, 4 uA against the weak pull-up
XMSN G SENSE VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ four times the sense copy, wins over the pull-up

* Weak pull-up, four long devices in series, under 1 uA
XMPW1 G VSS W1 VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 160 um of gate in series for under 1 uA at 3.6 V
XMPW2 W1 VSS W2 VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPW3 W2 VSS W3 VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPW4 W3 VSS W4 VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Open the pull-up in power-down
XMPWS W4 PDH VDD VDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries under 1 uA, so minimum size
XMNG G PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds G low, so the kick stays off

* Kick into the bases
XMK VDD G KICK VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ source follower, off with G low and the bases above it

* Kick into the cascode bias, which needs the mirror it feeds
XMKC VDD G CAS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same kick into the cascode bias

.ends startup
