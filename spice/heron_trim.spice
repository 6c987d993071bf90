* heron_trim top level

* Reference without its output buffer
* EAOUT and VCORE are joined one level up, so that a loop bench can open the core loop there.
* PDH and PDHB, the power-down request at VDD levels, go out to the buffer.
.subckt heron_ref VDD VSS VDDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TCTRIM4 TCTRIM3 TCTRIM2 TCTRIM1 TCTRIM0
+ PD EAOUT VCORE IB_BUF PDH PDHB

* Core and loop
XCORE VDD VSS VB C1 C2 VCORE IB_EA IB_BUF SENSE VCAS PDH PDHB brokaw_core
XEA VDD VSS S1 S2 EAOUT IB_EA PDH PDHB error_amp
XSU VDD VSS SENSE VB VCAS PDH startup

* Gain divider and tap tree
XTRIM VCORE VSS VB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 VDD trim_array

* Tapped collector loads and their tap trees
XTC VDD VSS C1 C2 S1 S2 U4 U3 U2 U1 U0 UB4 UB3 UB2 UB1 UB0 tc_trim

* Level shifter for both codes
XLS VDD VDDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
+ TCTRIM4 TCTRIM3 TCTRIM2 TCTRIM1 TCTRIM0 U4 U3 U2 U1 U0 UB4 UB3 UB2 UB1 UB0 PD PDH PDHB level_shift

* Estimated wire loads, Metal2 at about 0.12 fF/um with fringe
* The sense pair runs matched, side by side over the core, so both get the same load.
CW_VB VB VSS 25f $ 200 um from the tap tree across the npn array
CW_C1 C1 VSS 6f $ 50 um, cascode to the load's last tap
CW_C2 C2 VSS 6f $ 50 um, matched to C1
CW_S1 S1 VSS 12f $ 100 um, tap tree to amplifier input
CW_S2 S2 VSS 12f $ 100 um, matched to S1
CW_EA EAOUT VSS 15f $ 120 um, amplifier to the divider top
CW_VCORE VCORE VSS 25f $ 200 um, divider top to the buffer input
CW_IBEA IB_EA VSS 10f $ 80 um bias line
CW_IBBUF IB_BUF VSS 20f $ 160 um bias line to the buffer
CW_SENSE SENSE VSS 10f $ 80 um
CW_VCAS VCAS VSS 15f $ 120 um along three cascodes
CW_PDH PDH VSS 40f $ 320 um from the level shifter to every block
CW_PDHB PDHB VSS 40f $ 320 um, beside PDH

* The trim array is drawn with its tap tree and gate lines, so its extracted netlist carries
* the loads of T4..T0 and TB4..TB0 and none are estimated here.

.ends heron_ref

* PD (VDDD levels) high powers the macro down with VREF held at VSS.
.subckt heron_trim VDD VSS VDDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TCTRIM4 TCTRIM3 TCTRIM2 TCTRIM1 TCTRIM0 PD
+ VREF

XREF VDD VSS VDDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TCTRIM4 TCTRIM3 TCTRIM2 TCTRIM1 TCTRIM0 PD VCORE VCORE
+ IB_BUF PDH PDHB heron_ref

* Output buffer, fed back at the pin
XBUF VDD VSS VCORE VREF IB_BUF VREF PDH PDHB buffer

* Output wire to the pin
CW_VREF VREF VSS 40f $ 300 um to the macro edge

.ends heron_trim
