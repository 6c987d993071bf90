# Design failures

Each entry is a failure met while the first cut was brought up, with its cause and the fix that
is now in the design or its benches.

## Operating point stops on the HBT thermal node
The first core would not solve an operating point. ngspice reported that the temperature-limiting
function received NaN. The cause is the self-heating network of npn13G2, which stalls at low current.
Every npn13G2 instance now sets `selft=0`. Each unit dissipates under 2 uW, which heats it by about
0.02 K through the card's thermal resistance, so nothing measurable is lost.

## Bias loop dead with the bases high
In a development run of the core with a plain resistor divider, a temperature sweep started in a
state with VB at 1.84 V and no current in the bias mirror. Q3's
cascode takes its gate from the cascode bias, which is fed by the same mirror, so with the mirror off
the cascode is off and Q3 cannot turn the mirror on. The start-up kick also kept the bases high. The
start-up now kicks the cascode bias (new port VCAS on `startup` and `brokaw_core`) together with the
bases, until the bias leg's sense current releases it.

## Operating point fails at 125 C and at ff
With the whole core, the operating point failed from scratch at tt 125 C and at ff 27 C, while a
temperature sweep reached the same points by continuation. The rppd model (r3_cmc) gives singular
matrices at its internal nodes in gmin stepping. The configuration now sets `rshunt=1e12` for every
simulation, which adds under 4 pA at any node.

## Operating point fails at code 0
The whole macro solved its operating point at every code but 0, and the code sweep could not reach
code 0 at ss, -40 C, 3.6 V, where the deck still wrote its table with code 1's value copied in. No
circuit fault was found. The DC solution of the self-biased loop jumps from a half-started state
(VB near 0.52 V) to the working one near 1.5 V of VDD at every code, so which codes solve from
scratch depends on where the fallback methods land. In a sweep, each code step flips level-shifter
latches, Newton runs out of iterations, and gmin stepping meets the same jump. With T and TB driven
from ideal sources every step solved by Newton. The larger core solves codes 0, 1, 2 and 31 from
scratch at tt, and the sweep reaches code 0 at every corner and crossing run so far. The code deck
now stops with an error when either half of the sweep comes back short, and the DAC script refuses
two neighbouring codes with the same value, so a future failure cannot pass as a table.

## Core loop margin at ff_hot
The first error amplifier gave a core-loop phase margin of 51.7 degrees at ff_hot (1.3 MHz crossing).
The nulling resistor was raised from 10 to 36 kOhm, which moves the compensation zero below 5 MHz.
The margin is now above 62 degrees at every corner.

## Start-up transient stops at ff_hot
The 10 us ramp stopped with 'timestep too small' in an npn13G2 at 2.8 us at ff_hot, and at 3.4 us
at tt once the wire loads were added. The recovery run stopped the same way at ss_cold. The
transient benches now set a charge tolerance of 1e-16 C (`chgtol`) and the start-up bench limits
the step to 20 ns. A tighter truncation error (`trtol=1`) also cured it but made the recovery run
ten times slower.

## Via pads below the minimum metal area
The first drawn array broke M2.d, M3.d and M4.d (0.144 um2) at square 0.29 um pads in the via
stacks of the tap wires. Pads on Metal2 to Metal4 are now 0.4 um square.

## Vias too close in the tap spread
Where a tap's track and its tree row almost lined up, two via stacks landed 0.17 um apart (V3.b,
M4.b). The tree rows are now kept at least 1 um clear of the tap tracks.

## PMOS too far from a well tie
One ntap per well strip left PMOS devices of the tap tree more than 20 um from an N tie (LU.a).
Every column of the tree now has a full-length ntap1 strip.

## Contacts overlapping at the tie-ring corners
Overlapping ptap1 strips stacked their contact grids at the corners of the tie rings (CntB rules,
M1.c1). The side strips now stop 0.5 um short of the corners.

## NWell enclosure under thick oxide
The ntap1 strips under ThickGateOx need 0.62 um of NWell around them (NW.e1). They now have 0.7 um.

## Planted layout fault that changed nothing
The first planted layout fault swapped two tap rows of the tree, but it moved their transmission
gates with them, so the circuit did not change and LVS matched. The fault now swaps the points where
two tap wires leave the string, and LVS finds the layout unlike the schematic.

## Own rule check refused without the netlist
A command bench that names a cell must read `$SIGNOFF_NETLIST`, or signoff refuses its figures. The
rule check therefore takes the netlist and checks that the layout's top cell is that subcircuit and
that every one of its ports is labelled.

## Power-up overshoot on the 10 us ramp
The buffer's gate node X1 starts at VSS, and the old 20 uA pull-up with its slew boost raised VREF
faster than the Miller loop could follow. VREF passed VCORE before the output NMOS conducted, 175 mV
high at tt. The boost is gone, and a 40 uA pull-up against a 2 uA tail lets X1 reach the output
device's on-level while VREF is still below 0.8 V.

## Power-up overshoot on the 1 ms ramp
The core is up from about 1.7 V of VDD, but the buffer's PMOS input pair has no headroom below
about 1.9 V, and the pull-up drove VREF to 1.46 V at tt. The tail and the pull-up now take their
bias through a headroom replica that starves before the real pair does.

## Slow recovery from VCORE at VDD
With the pull-up off, its leakage still set VREF at VDD in the forced state, and the Miller slew
back down took 46.8 us at ss_cold. A 1 uA sink on the output holds VREF low while the pull-up is
off, and the recovery now takes about 16 us.

## VB high during the fast ramp
The error amplifier's node X follows VDD, so its Miller capacitor draws C dVDD/dt, and the input
pair unbalanced to supply it. VB sat about 30 mV high during the 10 us ramp at ff_hot. An RC branch
from the mirror's diode side now draws half of that current. A full-size branch, and two versions
of a separately biased diode mirroring into X, made the core and the start-up kick toggle at
ss_cold or tt, and the full-size branch also took core_pm at ff_hot to 52 degrees.

## Slow ramp stopped with 'timestep too small'
The 1 ms ramp stopped in Q1 at ss_cold, and the deck still printed an overshoot of 0. The deck now
sets `trtol=1`, and both ramp decks stop with no figure when the transient ends early.

## Noise totals of the PSP devices
ngspice's noise summary gives wrong device totals for the PSP MOS models (3.3 mV for one mirror
device). The noise bench sums the single generators by block, and refuses the breakdown when the
block shares do not add up to the total within 1%.

## Core-loop margin with the larger emitter array
The 288 emitter cells put about 0.9 pF on VB, which with the divider's 29 kOhm at the tap left a
pole near 6 MHz and 55.2 degrees of core-loop margin at ff_hot. A 4 pF capacitor from VCORE to VB
now nearly compensates the divider.

## Cascode bias source in triode
At ss, -40 C, 2.7 V the cascode-bias source had 82 mV across it against a VDSAT of 148 mV, because
two VBE at -40 C pushed VCAS to 2.62 V. The second VBE is now a resistor step that tracks the bias
leg's emitter, and VDD - VCAS is 0.455 V there.


## Output noise above the stretch row
The first whole macro gave 82.9 uVrms from 10 Hz to 100 kHz at tt (schematic), 64% of it 1/f noise
of the buffer's NMOS mirror. A trial copy of the buffer with a 24u/4u mirror and 10u/4u input pairs
gave 51.4 uVrms at the same phase margin. The buffer now has a 48u/8u mirror and four 40u/2u input
pairs, and the error amplifier 20 kOhm of degeneration with 5 pF, which gives 43.5 uVrms (signoff run
in CI, extracted trim array). About two thirds of the rest is the core's, mostly R2's thermal noise,
so the buffer alone cannot reach 40 uVrms. The core's legs now run at 19.6 uA instead of 9.8 uA,
with R2, R1 and the collector loads halved (rppd units 4 um wide) and the cascodes widened. That
halves the core's noise power and gave 34.4 uVrms at tt (`signoff sim` of the noise bench). Supply
current rose from 94.7 to 114.6 uA, inside the 120 uA row. At the doubled current the base current
through the trim divider rises faster with temperature, and R1 of 84 units left the TC at
41.5 ppm/C at ss_cold. R1 of 83 units brought it back to 26.9 ppm/C.

## Model missed the core's temperature curve
The first fit took Q1's VBE in the textbook form alone. It gave VG0 = 0.98 V and missed VREF over
temperature at code 16 by 2.3 mV at both ends (model bench at tt, extracted array). The kit's
npn13G2 card scales NF by 1 + TNF (T - T0) while IS(T) keeps the nominal NF, so the whole core
voltage carries that factor. With it in the model the error over temperature fell to 0.94 mV. The
code sweep, which row model_agreement judges, was within 0.012 mV in both forms.

## Model read zero at time zero in Icarus
The first model computed in `always @*` blocks. Its inputs were set by declaration, so the blocks
never woke and VREF read 0 V until an input moved. The model now uses continuous assignments.

## Search launched by a start held through reset
With the new start synchroniser reset low, a start held high through reset looked like a rising
edge once reset ended. The search then ran over the programmed code and changed the fuse pins
during the read-back step. The synchroniser now resets high, and ctrl_bench holds start high
through a reset and fails if any output moves.

## Replica current with the wrong temperature law
The first base-current replica took 1 uA from the bias mirror and held its collector current with
an NMOS follower driving its base. The bias mirror's current follows (VB - VBE3)/R3 and rises 2.5
times from -40 to 125 C, while the legs' PTAT current rises 1.7 times, so the copy that VB needed
ran from 47 to 30 times the replica's base current. The divider still carried +7 to -28 nA at tt
(scratch ngspice sweep, schematic). The replica now takes its current from QX, four units with
Q1's base and emitter, so it carries exactly Q1's density at every temperature. The needed ratio
is then flat within 0.5% over temperature at tt and within 2.3% between tt, ss and ff.

## Replica VCE above the npn13G2 limit
The follower held the replica's collector one VGS above its base, so its VCE was a VBE plus a VGS,
1.46 V at tt and -40 C, above the 1.4 V that the architecture allows. Its base current also
followed that higher VCE, whose avalanche gain lowers it at cold. In the stacked form the replica
QR sits above QX, whose collector has an NMOS cascode on VCAS like Q1's, and QR's collector load is
a PMOS diode at the base diode's current density. QR's VCE is then close to its own VBE (0.71 to
0.56 V at tt against Q1's 0.76 to 0.58 V) and QX's tracks Q1's.

## Base-current mirror off by a factor of three
MPD was a single 0.3 um finger and MPM one 9.9 um wide device, 33 times its width. In weak
inversion the narrow finger's threshold sits higher, and MPM returned 8.4 nA where 27.5 nA was
expected at -40 C. Both devices are now made of fingers of the same size.

## VREF 2.4 mV high for 20 us after power-up
With 4 um2 fingers, MPD and MPM put about 0.3 pF on the replica's base node. The ramp leaves that
node near VDD, and only QR's base current of a few nA pulls it down, so the mirror stayed off until
about 25 us and the settling time at tt rose from 14.8 to 26.0 us (startup bench at tt). The
fingers are now 0.6u/2u, and the mirror current reaches 64 of its 73 nA by 12 us.

## Cascode-bias margin at the top TC code
The cascode bias stepped 1.5 times the bias leg's emitter voltage, which left XMPCAS 41 mV above
saturation at ss, 125 C and 2.7 V. TC code 31 lifts VB by about 27 mV and VCAS with it. The step is
now 1.2 times, and XMPCAS keeps 127 mV at that corner at code 31 (scratch ngspice run, schematic).
Q1's VCE falls by about 0.1 V, to 0.57 V there.

## Slow DC solutions
Every operating point of the whole macro takes about 1,500 Newton iterations, and every step of a
TC-code sweep about 2,000, because Newton fails within its limit and ngspice falls back to dynamic
gmin stepping. CI took 66 to 90 minutes, most of it in these fallbacks.

A fresh operating point takes 1,000 to 1,600 iterations with every block, and with any one of the
start-up, level shifter, TC tap trees, replica, buffer or extracted array replaced by ideal parts
or removed (scratch runs of the tt psrr deck, schematic with the trim array extracted). A nodeset
of every node at the solution solves it in 14 iterations, and leaving out only the error
amplifier's internal nodes brings the fallback back, so Newton fails on the two-stage amplifier
started from zero inside the loop. No circuit change was found for that.

A step of the gain code solves by Newton in a few iterations. A step of the TC code falls back,
and it solves at once when ideal drivers replace the level shifter's TC outputs. Ideal copies of
those outputs still pass the shifter's Newton iterations on and still fall back, so the tap trees
react to the shifter's intermediate states. The PMOS trees leave a node floating while both gates
of a pair are high. Three changes to the trees were tried.
- A minimum NMOS half on every switch, driven by the other gate. A walk of all 32 TC codes then
  took about 1,800 iterations at tt in place of about 64,000, and solved at ss_cold and at ff,
  125 C. At ff, 27 C and 3.6 V, where the tc2 and tcsteps rows search the TC code, steps of two or
  more bits still fell back, a fresh operating point at TC code 24 took 38,545 iterations through
  source stepping and the transient operating point, and the walk stopped at code 18. A 1u/2u
  NMOS half did the same, and NMOS halves held off by their gates did not, so it is the NMOS
  channel in the solved state.
- Two series NMOS from each tree node to a tap, gated by both gates of its pair, which conduct
  only while both gates are high. The fresh operating point at ff, 27 C and code 24 solved, but
  walks at tt fell back again.
- NMOS halves on the first level only, or on levels 2 to 5 only. Walks fell back at tt and at ff,
  27 C.
The trees are PMOS alone, as before. The TC-code decks (tcsegment, codepoint) set itl2 to 20, so a
failing DC step and each gmin step give up sooner. A fresh operating point then takes about 1,000
iterations and a TC step about 1,070, with VREF the same to 1 uV (scratch runs at tt). The same
limit for every deck stopped the wrong-state bench's solution from the high nodeset, whose gmin
stepping needs the default (CI run of e8f0b50, stopped). The benches also avoid fresh operating
points. A gain-code table sweeps two halves from code 16, and the first point of the first half
serves as the operating-point check, so it costs two gmin-stepped solutions where it cost three. A
single walk from 16 down to 0 and back up to 31, through a B-source that folds a walk source onto
the code, cost one, but that B-source in the shared pin drivers made the wrong-state bench's gmin
stepping from the high nodeset fail again (CI run of 620194a, 6.76 dB of psrr shift), and it passes
with plain pin drivers. A TC-code table is four stretches of eight codes, each solved from its
first code and run side by side. The TC searches of tc2 solve only the five codes that they try,
the gain search reads the gain-code table, and the TC-code monotonicity row has a bench of its own (tcsteps),
which is all that the TC-tap fault reruns.

CI still took 58 minutes (CI of fdd4bdf), so each run was then made cheaper, with the circuit
unchanged. KLU solves the 12,000 unknowns of the macro about 1.7 times faster than Sparse 1.3, to
the same figures (`signoff sim` of tc2 and trim at tt with each solver, extracted trim array,
other blocks schematic), in every deck but the noise bench, whose analysis refuses KLU. The trim
transients take a digital clock, so the solver no longer steps through the analog clock's edges,
and steps of up to 250 ns, with the same codes and VREF (scratch ngspice runs of the trim deck at
tt, from 244 to 63 s). tc2 solves
the five codes of its TC search in one ngspice process in pipe mode, every DC sweep deck sets
itl2 to 20 (a temperature sweep of tc2 took 2,824 iterations in place of 4,434), and the model
bench runs its seven decks side by side. Steps of up to 100 ns in place of 20 ns in the start-up
bench were tried and dropped, because they moved the overshoot at ff_hot by 5%. CI of 764acb5 took 23 minutes,
with 19 minutes in the spec rows and 4 in the faults.

## CI at 48 minutes with the curvature correction and power-down
The clean-clone CI of 365432d took 48 minutes (2,878 s), 551 s of it in the faults. In a partial
CI run of 4d90f1b the runs started in the order of the rows, so the three powerdown runs, at about
5 minutes each, ran last with most cores idle, and the power-down fault reran one of them. Each
run of tc2 took about the same time as on 764acb5 (tc2 at tt, both revisions side by side on a
loaded machine: 267 s on 764acb5 against 307 s), so the circuit's growth was not the main cause.
- The power-down and TC-code rows now stand ahead of tc2's 33 runs, the powerdown bench holds PD
  for 30 us and ends 50 us after the wake with steps of up to 200 ns (its figures moved by under
  0.06 us and 10 uV, at about 60% of the time), and the TC-tap fault reruns tcsteps at tt alone
  through a row of its own (tc_code_monotonic_tt), where it reran all three corners.
- The gain-code table is one DC sweep from code 0 to 31, checked at code 16: the same table to
  6 nV, dac at tt in 38 s against 87 s (`signoff sim` side by side).
- One temperature sweep from -40 to 125 C in place of two halves from 27 C was tried and dropped:
  the fresh solution at -40 C and two of its steps fell back to gmin stepping, 4,273 iterations
  against 3,304 for the two halves (scratch runs of tc2's sweep deck at tt).
- Scratch runs of a fresh operating point at tt (1,717 iterations, 17.2 of its 23.6 s in loading
  the devices): a nodeset of every block-level net at the solution, 263 nets, solved it in 91
  iterations, but one that left out any block's nets (level shifter, TC trees or core) took 1,250
  to 2,650; the same tt nodeset at ss_cold, at ff_hot or at other codes gave no gain. With the
  trim array as a schematic in place of the extracted one an iteration took 7 ms against 11 to
  13 ms. A DC step of the TC code solved at once with ideal level-shifter outputs and with the TC
  trees removed, and fell back with both in, as the section on slow DC solutions found.

## PD toggled around a code step stops the transient
The pd_codestep deck (PD around code steps, outside CI) stopped with 'timestep too small' at a
leakage dummy on Q1's collector, 9 ns after the step from code 0 to 31 with trtol=1, the power-down
bench's setting (`signoff sim` at tt on 2bdfd94). With the default tolerances it stopped at the
first wake instead, and with trtol=3 it ran to the end (scratch ngspice runs of that deck). The
deck now sets trtol=3. The cause was not found, and the deck was not rerun on the final circuit.

## Core-loop margin lost to the larger input pair
With the 80u/5u pair and the 8u/8u mirror the core loop's margin fell from 82.7 to 67.5 degrees at
ff_hot, and to 63.1 degrees on the tapped loads (core_loop runs, schematic). The gate load behind
the collector loads and tap trees adds a pole of a few MHz, and the balance branch's 100 kOhm
shunted the weaker mirror diode (1/gm of 150 kOhm). The branch is now 240 kOhm and the nulling
resistor 64 kOhm, which gives 68.4 degrees at ff_hot.

## Overshoot with rppd degeneration
rppd degeneration in the error amplifier, tried for its matching, raised the fast-ramp overshoot at
ff_hot from 1.2 to 5.9 mV, because the amplifier's gm falls at 125 C without rhigh's negative TC.
The degeneration stays in rhigh, four times wider, which gives 2.0 mV.

## TC search 4 codes low with a placeholder V_TC
With V_TC at 1.1945 V, a value taken before the replica was in, the TC search stopped 4 codes low
at tt, and the box TC after both trims was 22.4 ppm/C with the zero slope at -19 C (tc2 at tt).
V_TC is now 1.2045 V from transistor runs, and the same bench gives 7.4 ppm/C with the zero slope
at 38.7 C.

## TC code step stops the transient at ss_cold
A step of the TC code stopped the code-step transient at ss_cold with a collapsed time step in Q1,
within a microsecond of the step and before any bit had changed, with or without a tighter charge
tolerance, a looser truncation error, a 10 ns step limit or a ramp through the codes in between.
The same deck with the code held ran through, and so did the gain-code step. With each TCTRIM pin
driven from its own PWL source in place of the B-source bit drivers of the shared pin include, the
16 to 0 step ran, but the 0 to 31 step still stopped the same way unless the truncation error was
loosened (trtol=1) and the step held to 10 ns. The bench now has both, and it is not a row. The
cause inside the core was not found.

## Operating point lost from the high nodeset
With the replica in, the wrong_state bench stops at tt: from the nodeset with VCORE at VDD and VB
at 0.8 VDD, gmin stepping, source stepping and the transient operating point all fail (CI run of
ae45896). The same deck with the replica's devices removed converges (scratch run), and so does the deck with
only MPM removed, which leaves VREF at 1.2076 V without stepping (scratch run). The cause is the
loop that MPM closes: with VB high, QX draws a large current, QR's base takes its share of it from
MPD, and MPM returns 19 times that into VB. A fix must bound that return in the wrong state, for
example by limiting MPD's current, without changing it near the operating point. In transient runs from the forced
wrong states the macro recovers at every corner (row startup_recover).

MPM now returns its current through MPK, a diode-connected 1u/1u PMOS with its bulk on VDD. Its
VSG of about 1.05 V takes MPM's headroom away once VB rises to about VDD - 1.2 V, so above that
level the return falls as VB rises and the loop turns negative. From the high nodeset the
operating point is then found by Newton alone at tt, and by gmin stepping at ss_cold and ff_hot.
Near the operating point MPK only lowers MPM's VDS (from 2.26 to 1.23 V at tt), which lowers the
return by about 0.8%, and it draws no supply current of its own.

Two other forms failed at tt. A 3 MOhm rhigh resistor in series with MPM's drain still lost the
point (scratch ngspice run, schematic, trim array extracted). A cascode with its gate on VCORE,
which cuts the return only while VCORE is near VDD, found the point only through the transient
operating point, and the psrr deck then printed 63.5 dB against 70.3 dB from the plain start
(`signoff sim` of wrong_state at tt, schematic, trim array extracted). ngspice keeps the matrix of
the transient op for the analysis that follows, so a point found that way is no base for an AC
run. The unchanged design fails the same way in a rerun of that bench, where the AC analysis
reached its own operating point through the transient op and printed 63.4 dB.

The figures below come from one `signoff sim` per bench and corner with MPK in place, schematic
with the trim array extracted. The divider's current before the change is 0.44 and 3.27 nA at tt
(design review), 0.61 and 3.86 nA at ss_cold and 0.46 and 2.95 nA at ff_hot (scratch ngspice runs
of the core deck, schematic with the trim array extracted).

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| nodeset_shift_db (wrong_state) | 0 | 0 | 0 |
| forced_figures (wrong_state) | 0 | 0 | 0 |
| divider_cold_na (core, -40 C) | 0.76 | 1.14 | 0.65 |
| divider_hot_na (core, 125 C) | 4.18 | 5.45 | 3.48 |
| settle_us (recover) | 8.27 | 14.77 | 4.52 |
| settle_us (startup) | 14.61 | 21.62 | 12.07 |
| overshoot_mv (startup) | 0.003 | 0.003 | 2.19 |
| psrr_db (psrr) | 70.30 | 63.85 | 82.98 |
| idd_ua (supply) | 113.61 | | |
| pm_deg (core_loop) | | | 68.42 |
| tc_ppm (tc, code 14) | 10.86 | | |

The ten mismatch seeds of the tc bench at tt gave 7.97 to 34.78 ppm/C, against 7.44 to 34.51 ppm/C
before the change (README).

## Curvature correction bent up above 100 C
The first correction was the rsil end on R1 alone. It flattened the curve from -40 to about
100 C, and above that VB rose again at every corner. Q2's 256 units leak far more from collector
to substrate than Q1's 32, and the difference reaches the collector loads as a PTAT error that
grows with the leakage. 24 npn13G2 devices of Nx=16 on Q1's collector, held off with base and
emitter at VSS, add the missing leakage on Q1's side. 224 unit devices gave the same balance at DC,
but the TC-code sweep then stopped below code 2, and 48 devices of Nx=8 lost the wrong-state
bench's solution from the high nodeset. 24 wide devices pass both.

## Zero-TC base voltage moved by the correction
The correction lowers the VB at which the curve is flat, so G16 VB* fell and the gain code that
meets 1.200 V moved away from the middle of its range. RT of the trim array grew from 58 to 68
units to bring G16 VB* back to about 1.203 V, and V_TC went from 1.2045 to 1.2041 V (transistor
runs of the TC search at tt, ss and ff).

## Slow-ramp overshoot with the curvature correction
With the correction in, the slow-ramp bench at ff_hot gave an overshoot of 12.38 mV against the
12 mV row, where the circuit without it gave 0.82 mV (CI of 414cd7b). Scratch ngspice runs of the
slow-ramp deck at ff_hot, one change removed at a time, found the cause. The correction lowers
VB* to 1.017 V at ff_hot, below the headroom cap of VB from about 1.65 V of VDD, so the core loop
closes while Q1 is near saturation and rings with about 100 mV peak to peak on VCORE until VDD
reaches 1.9 V. The buffer's headroom replica XPIR went from 5 to 1 um wide, so the buffer
releases VREF near 1.9 V of VDD, after the ringing. The overshoot is now 3.01 mV at ff_hot
(`signoff sim` of slowramp at ff_hot on 2070e35, extracted trim array, other blocks schematic).
The core itself still rings below 1.9 V, which VREF does not show.

## Slow wake with the error amplifier held at VDD
The first power-down pulled both X and Y of the error amplifier to VDD. The macro drew 38.2 nA in
power-down at tt, but VREF took 41.8 us to settle after PD fell (`signoff sim` of powerdown at tt,
schematic with the trim array extracted). In a scratch ngspice run of that deck the core toggled
with the kick for over 30 us, with VB between 0.4 and 0.9 V and X above 3 V. X at VDD had charged
XCC to the full supply while OUT was held at VSS. After the wake the kick lifts VCORE, which lifts X
above VDD through XCC, and only the starved tail can pull X back, so XMPO stays off and the core
falls back each time the kick releases. The same happened with Y left free (scratch run).

Pulling X to VSS instead, with a switch to keep XMPO off OUT, drew tens of uA in power-down. The
sense nodes sit at VDD in power-down, so both input devices conduct, and current flows from Y
through the pair and its degeneration resistors into the pull-down of X, which stood at 0.15 V
(scratch run). The transient of that version crawled and was stopped after 30 minutes.

Leaving X free, with Y at VDD and a switch in series with XMPO's drain, put X about 1 V below VDD
in power-down. The wake took 21.9 us at tt, 8.1 us at ff_hot and 62.8 us at ss_cold, against the
50 us row (`signoff sim` of powerdown, schematic with the trim array extracted). The kick still
pushed X up through XCC.

X is now held at VDD again, and a PMOS switch in series with the nulling resistor XRZ opens in
power-down. XCC then keeps the charge it had in operation while OUT is held at VSS, so at the wake
X returns to about its working value, XMPO conducts at once and VCORE comes up with the kick. A
scratch ngspice run of the power-down deck at ss_cold gave a wake of 12.4 us and 19.9 nA in
power-down. The charge on XCC leaks through the switch's junction towards VDD, so a long
power-down at high temperature can lose it. The bench holds PD for 30 us (40 us until d9b39b4) and
does not cover that.

## Transient stops after a short power-down
In scratch ngspice runs of the power-down deck at tt, a power-down of 5 us stopped the transient
with 'timestep too small' in a Q1 unit within 10 ns of PD falling. It did so with X of the error
amplifier held at VDD and Y either pulled up or left free, with a 200 ns edge on PD and with the
default truncation error. With 10 or 40 us of power-down the same decks ran. The cause was not found, and the bench holds PD for
30 us (40 us until d9b39b4).

## High wrong state lost with the power-down switches
With the power-down switches merged into the corrected core, the wrong-state bench at tt lost the
operating point from the high nodeset (VCORE at VDD, VB at 0.8 VDD), and the AC analysis stopped
on a Q1 unit with 'timestep too small'. Scratch ngspice runs of that deck, one block's switches
removed at a time, found it in the core. Removing either the pull-up on PB or the one on RB, the
replica mirror's gate, brought the point back (PSRR 71.69 dB). The pull-up on RB was removed. QX
and QR stop with the cascodes in power-down, so RB needs no switch, and its leakage into RB took
19 times as much from MPM's copy of the base current in operation.

## Slow ramp at ss_cold with the PMOS switch at the nulling resistor
With the PMOS switch alone in series with XRZ, the slow-ramp transient at ss_cold ran for over
20 minutes in CI, where it had taken about 2 minutes, and its overshoot rose from 1.91 to 4.03 mV.
X sits about 0.9 V below VDD, so on the ramp below about 2 V the PMOS has too little gate drive
and the nulling resistor opens while the core loop already runs. An NMOS with its gate on PDHB
beside it makes a transmission gate, and the scratch run of that deck then took 148 s with an
overshoot of 2.02 mV (1.91 mV without any switch).

## High wrong state lost again with the transmission gate
With the NMOS added beside the PMOS switch at the nulling resistor, the wrong-state bench at tt
lost the operating point from the high nodeset again (CI of 365432d), where the PMOS switch alone
had held it at tt, ss_cold and ff_hot (`signoff sim` of wrong_state on 5678047). Scratch ngspice
runs of the failing deck with the NMOS at 0.5 and 4 um wide, at 1 um long, and with the PMOS at
4 um wide all failed the same way, on a Q1 unit with 'timestep too small'. The cause was not
found, and psrr_wrong_state and psrr_nodeset stood on the pending list.

Scratch ngspice runs of the failing deck at tt (VB nodeset at 2.64 V) split the cases cleanly:
the PMOS alone with its bulk on VDD held the point at 1, 2, 4 and 8 um, and so did the
transmission gate once the pull-up on PB was removed; every variant with an NMOS beside the PMOS,
on either side of XRZ or on the OUT side of XCC, and the PMOS with its bulk on its source, lost
it, while the VCORE nodeset alone held it in all of them. Why the NMOS or a bulk off VDD spoils the
solve was not found.

The PMOS alone, 8 um wide, was tried first: `signoff sim` gave wrong_state at tt, ss_cold and
ff_hot with no shift and no forced figure, and slowramp at ss_cold ran in 130 s with 2.12 mV of
overshoot. But in CI (31ba769) the trim transients stopped with 'timestep too small' in Q1 at the
end of the 10 us supply ramp, at ss_cold, at ff_hot and 27 C and in trim2 at tt, which the
transmission gate had passed (CI of 365432d). Steps of up to 100 ns in place of 250 ns passed
trim2 at tt but still stopped trim at ff_hot and 27 C and trim2 at ss_cold.

Fix: the transmission gate stays, and the pull-up on PB goes. With VCAS pulled to VSS the
cascodes stop Q3's leg too, so the PB diode carries no current and its copies carry only its
leakage. In scratch and `signoff sim` runs of that circuit, wrong_state held at tt, ss_cold and
ff_hot, slowramp at ss_cold ran in 120 s with 2.02 mV of overshoot, and powerdown gave 40.2 nA
and a wake of 8.28 us at tt and 21.3 nA and 14.1 us at ss_cold. `signoff sim` of trim, trim2,
powerdown and wrong_state at tt, ss_cold and ff_hot on that circuit met every row that CI runs
(powerdown at ff_hot: 275.8 nA, 4.57 us). trim2 at ss_cold, which CI does not run (its row
function_two_trims is at tt), stopped with 'timestep too small' in Q1 at 133 us, in the gain
search, with this circuit and with the 8 um PMOS alike; that is not yet solved.
