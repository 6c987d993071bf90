# heron-trim datasheet

heron-trim is a trimmed 1.200 V bandgap reference for IHP SG13G2, delivered as a hard macro. A
Brokaw cell of npn13G2 transistors (Q1 of 32 units and Q2 of 256, an 8:1 emitter-area ratio) sets
the base voltage VB, near 1.04 V. A divider from the core output to VSS feeds VB back from one of
32 taps, so the core output is VB times the divider's gain. A two-stage unity-gain buffer drives
that voltage onto VREF and into 100 pF. A 5-bit gain code moves the tap, and one step moves VREF
by about 2.5 mV. A second 5-bit code sets the TC. It moves the error amplifier's inputs along taps
of the two collector loads, which sets the ratio of the two legs' currents and with it the PTAT
term. Both codes are found in production by binary searches at 27 C, five compares each, and are
then programmed into fuses. A part can also be trimmed with the gain code alone. R1 ends in a
silicided resistor whose TC bends the PTAT term against the curvature of VBE, and a PD input
powers the macro down with VREF held at VSS.

The taps of the divider connect to the bases through a tree of transmission gates, so the
switches carry only base current and their resistance stays out of the gain. A replica of Q1
returns the bases' current to VB, so the divider carries almost none of it, and its rise with
temperature does not bend VREF. The collector-load taps drive MOS gates through two trees of PMOS
switches, which carry no current. The string, its tap tree and the divider resistors around it
are drawn as one array of rppd units with dummies, and every figure of the macro below was taken
with that array extracted from its layout.

## Block diagram

```
 VDD ─┬────────────┬─────────────────────────────────┬─────────────────────┐
      │            │                                 │                     │
 ┌────┴────┐  ┌────┴────────┐ C1, C2 ┌──────────┐ S1,S2┌┴───────────┐ VCORE ┌┴──────────┐
 │ startup ├─►│ brokaw_core ├───────►│ tc_trim  ├─────►│ error_amp  ├──┬───►│  buffer   ├──► VREF
 └──▲──┬───┘  │ Q1 32 units │        │ tapped   │      │ two-stage  │  │    │ two-stage │    100 pF
    │  │ kick │ Q2 256 units│        │ loads,   │      │ Miller     │  │    │ Miller    │
    │  └─────►│ R1 R2       │        │ PMOS     │      └─────▲──────┘  │    └─────▲─────┘
    │ SENSE   │ hv cascodes ├─IB_EA──┼──trees   ├────────────┘         │          │
    └─────────┤ bias leg Q3 ├─IB_BUF─┼──────────┼───────────────────────┼──────────┘
              │ base replica│        └────▲─────┘                       │
              └──────▲──────┘             │ U4..U0, UB4..UB0            │
                     │ VB (bases)         │                             │
              ┌──────┴────────────────────┼─────────────────────────────┴──┐
              │ trim_array (drawn): RT, 32-tap string, RB, tap tree        │
              └──────▲────────────────────┼────────────────────────────────┘
                     │ T4..T0, TB4..TB0   │ (VDD levels)
              ┌──────┴────────────────────┴──┐
 TRIM4..0 ───►│ level_shift, eleven bits     │◄─── TCTRIM4..0
              └──────────────▲───────────────┘
                             PD (PDH and PDHB to every block)

 tester ──clk, start, phase, cmp──► trim_ctrl ──code[4:0]────► TRIM4..0
 fuses  ──stored[9:0]─────────────►           ──tccode[4:0]──► TCTRIM4..0
                                              ──fuse[9:0], done──► fuse programmer
```

VCORE = VB (RTOT / Rbelow), where Rbelow = RB + (31 - code) Ru is the resistance below the
selected tap. A higher code gives a higher VREF, and the step grows by about 13% from code 0 to
code 31 because it follows 1/Rbelow.

## Pins

### Macro

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | logic level of the trim inputs |
| TRIM4..TRIM0 | input | VDDD levels | gain code, TRIM4 the MSB |
| TCTRIM4..TCTRIM0 | input | VDDD levels | TC code, TCTRIM4 the MSB |
| PD | input | VDDD levels | power-down, high to power down |
| VREF | output | 1.200 V after trim | reference, for a load of 100 pF |

While VDDD is absent, the level shifter holds both codes at 16 and reads PD low, so VREF comes up
near its untrimmed value before the logic supply does.

The TC code k puts the sense point of Q1's load k taps above the collector end and that of Q2's
load k taps below the supply end. The loop forces equal voltages at the two sense points, so the
legs' current ratio is p = (R0 + k r) / (R0 + (31 - k) r), with R0 the fixed part of a load and r
one tap unit (R0/r is about 473 as drawn). VB = VBE1 + (1 + p) (R1/R2) VT ln(8p), so a higher TC
code gives a larger PTAT term and a higher VREF, by about 0.45% of the PTAT term a step.

### Trim controller

`trim_ctrl` is synthesisable SystemVerilog for the chip's 1.2 V logic. It is not part of the hard
macro. It is placed in the digital domain and drives TRIM4..TRIM0.

| Pin | Direction | Function |
|---|---|---|
| clk | input | search clock from the tester, 1 MHz nominal |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a search, resynchronised in two flops |
| cmp | input | tester's compare bit, 1 when VREF is above the threshold, resynchronised in two flops |
| phase | input | selects the TC search (1) or the gain search (0), sampled with the start rise |
| stored[9:0] | input | codes read back from the fuses, {TC code, gain code} |
| code[4:0] | output | to TRIM4..TRIM0, held at 16 during a TC search |
| tccode[4:0] | output | to TCTRIM4..TCTRIM0 |
| fuse[9:0] | output | {TC result, gain result}, each half 0 from the start of its own search until it ends |
| done | output | high when a search has ended and fuse holds its result |
| WAIT | parameter | clocks for each compare, 20 by default |

After reset each code follows its half of stored until a search of its own kind has ended. A
search takes bit 4 down to bit 0. It sets the bit, waits WAIT clocks, and clears the bit when cmp
was 1 two clocks before the end of the wait. The result is the largest code whose VREF is at or
below the threshold, or code 0 when none is. Both searches use the same rule, because VREF rises
with either code.

## Electrical characteristics

Every figure below is from one CI run, described under
[Where the figures come from](#where-the-figures-come-from). The corners are tt (3.3 V, 27 C),
ss_cold (slow process, 2.7 V, -40 C) and ff_hot (fast process, 3.6 V, 125 C). Rows that the
specification sets at one corner have one entry, and rows over mismatch give the least and the
greatest of their seeds. In the source column, "macro" means the core, error amplifier, start-up,
level shifter, TC trim and buffer as schematics with estimated wire loads, with the trim array
extracted from its layout. Every row runs at TC code 16 unless it names both trims. "RTL on the model" is the controller in Icarus around the real-number model, and
"routed controller" is its netlist after the stock OpenROAD flow, timed with the kit's slow and
fast Liberty.

| Row | Figure | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | VREF after the controller's search, whole macro | 1.197 to 1.203 V | macro | 1.20081 |  |  |
| function_corners | VREF after the search at each corner | 1.197 to 1.203 V | macro | 1.20081 | 1.19909 | 1.20064 |
| trimmed_27c | VREF after the search at 27 C, each process corner | 1.197 to 1.203 V | macro | 1.20081 | 1.20111 | 1.20022 |
| trimmed_mismatch | VREF after the search rule, 10 mismatch seeds at tt | 1.197 to 1.203 V | macro | 1.19900 to 1.20114 |  |  |
| trim_step | mean trim step | 2.0 to 3.0 mV | macro | 2.505 |  |  |
| trim_span | span margin around 1.200 V | 0 mV or more | macro | 35.52 | 29.93 | 34.22 |
| dnl | largest DNL | 0.5 LSB or less | macro | 0.0643 | 0.0644 | 0.0643 |
| monotonic | smallest step | 0 mV or more | macro | 2.353 | 2.364 | 2.338 |
| tc | box TC, -40 to 125 C, at the code found at 27 C | 60 ppm/C or less | macro | 1.77 | 26.48 | 17.18 |
| tc_mismatch | the same TC, 10 mismatch seeds at tt | 60 ppm/C or less | macro | 3.21 to 28.51 |  |  |
| psrr | rejection from VDD at 1 kHz, 100 pF | 50 dB or more | macro | 71.68 | 64.57 | 89.75 |
| settle | settling after a 10 us ramp, VDDD 20 us late, both codes at 16 | 50 us or less | macro | 15.06 | 22.59 | 12.15 |
| overshoot_fast_ramp | VREF above its final value, 10 us ramp | 12 mV or less | macro | 0.0000 | 0.0000 | 0.000 |
| overshoot_slow_ramp | VREF above its final value, 1 ms ramp | 12 mV or less | macro | 3.284 | 2.025 | 3.015 |
| startup_off | start-up injection once settled | 100 nA or less | macro | 6.2e-23 | 1.0e-31 | 2.0e-15 |
| startup_recover | recovery from VCORE forced to VDD and from the zero state, worst | 50 us or less | macro | 8.67 | 15.66 | 4.68 |
| vce_max | highest npn13G2 VCE during the ramp | 1.4 V or less | macro | 0.763 | 0.823 | 0.686 |
| startup_slow | settling after the end of a 1 ms ramp | 50 us or less | macro | 0.00 | 0.00 | 0.00 |
| buffer_pm | buffer phase margin, 100 pF | 55 deg or more | macro | 81.16 | 81.69 | 80.39 |
| core_pm | core loop phase margin | 55 deg or more | macro | 91.39 | 95.90 | 76.47 |
| supply_current | supply current, VDD and VDDD | 120 uA or less | macro | 110.14 |  |  |
| model_agreement | largest model error over the 32 codes | 1 mV or less | model against macro | 0.0007 |  |  |
| controller_bench | failed checks of the controller testbench | 0 | RTL on the model | 0 |  |  |
| controller_cases | final codes searched and checked | 32 or more | RTL on the model | 64 |  |  |
| controller_reset | outputs unknown after reset | 0 | RTL in Icarus | 0 |  |  |
| flow_routed | violations after detailed routing | 0 | routed controller | 0 |  |  |
| flow_slack_slow | worst slack, slow corner, 5% derate | 0 ns or more | routed controller | 0.267 |  |  |
| flow_slack_fast | worst slack, fast corner, 5% derate | 0 ns or more | routed controller | 0.113 |  |  |
| psrr_wrong_state | psrr runs held in a wrong state that print a figure | 0 | macro | 0 |  |  |
| psrr_nodeset | psrr change when the operating point starts in a wrong state | 0.1 dB or less | macro | 0.00 |  |  |
| tc_stretch | box TC (stretch) | 30 ppm/C or less | macro | 1.77 | 26.48 | 17.18 |
| noise_stretch | output noise, 10 Hz to 100 kHz (stretch) | 40 uVrms or less | macro | 34.65 |  |  |
| controller_two_trims | final gain and TC codes searched and checked | 64 or more | RTL on the model | 64 |  |  |
| function_two_trims | VREF after the TC search and the gain search, whole macro | 1.197 to 1.203 V | macro | 1.20081 |  |  |
| model_tc_agreement | largest model error over the 32 TC codes at gain code 16 | 1 mV or less | model against macro | 0.0009 |  |  |
| ea_offset | error amplifier input offset, 10 mismatch seeds at tt | -2.1 to 2.1 mV | amplifier | -1.123 to 1.053 |  |  |
| cascode_bias_margin | XMPCAS VDS - VDSAT at TC code 31 | 0.1 V or more | macro | 0.941 | 0.398 | 1.076 |
| supply_two_trims | supply current with both trims | 113.82 uA or less | macro | 110.14 |  |  |
| tc_two_trims | box TC after both trims | 15 ppm/C or less | macro | 1.77 | 2.77 | 1.10 |
| tc_two_trims_mismatch | the same TC, 10 mismatch seeds at each corner | 15 ppm/C or less | macro | 0.85 to 4.44 | 1.32 to 4.58 | 0.42 to 7.61 |
| vref_band | largest VREF - 1.200 V, -40 to 125 C, after both trims | 3.6 mV or less | macro | 1.043 | 1.101 | 1.348 |
| vref_band_mismatch | the same band, 10 mismatch seeds at each corner | 3.6 mV or less | macro | 0.282 to 1.582 | 0.414 to 1.670 | 0.464 to 1.193 |
| tc_code_monotonic | smallest VREF step over the 32 TC codes | 0 mV or more | macro | 1.885 | 1.882 | 1.887 |
| tc_code_monotonic_tt | the same step at tt, the row that the TC-tap fault reruns | 0 mV or more | macro | 1.885 |  |  |
| tc_two_trims_stretch | box TC after both trims (stretch) | 6 ppm/C or less | macro | 1.77 |  |  |
| pd_current_tt | current from VDD and VDDD in power-down, from a transient | 100 nA or less | macro | 40.9 |  |  |
| pd_current | the same current at every corner | 1 uA or less | macro | 40.9 | 21.8 | 275.8 |
| pd_vref | VREF in power-down | 10 mV or less | macro | 0.036 | 0.033 | 0.061 |
| wake_settle | PD falling until VREF stays within 1.2 mV of its final value | 50 us or less | macro | 8.20 | 14.05 | 4.57 |
| wake_overshoot | VREF above its final value after the wake | 12 mV or less | macro | 0.000 | 0.000 | 0.018 |
| array_dnl | largest DNL of the tap voltage over the 32 codes | 0.5 LSB or less | extracted array | 0.0043 | 0.0022 | 0.0020 |
| own_lub | N+ area outside NWell beyond 20 um of a substrate tie | 0 | drawn array | 0 |  |  |
| own_wide_spacing | wide-metal spacing faults | 0 | drawn array | 0 |  |  |

The rows overshoot_fast_ramp, overshoot_slow_ramp, tc_mismatch, psrr_wrong_state, psrr_nodeset
and every row from controller_two_trims down are the project's own, from its design reviews. The
rows of trimmed_27c, tc and those after both trims at ss_cold and ff_hot are taken at 27 C with
that corner's process and supply, and the TC bench after both trims sweeps -40 to 125 C itself.
The noise is an estimate from .noise. Supply current includes the trim pins' VDDD current.

The operating point solved from VCORE at VDD and VB at 0.8 VDD gives the same psrr as the plain one
(psrr_nodeset), because the base-current replica returns its current through a series diode that
cuts it off once VB is high. The recovery from VCORE at VDD and from the zero state
(startup_recover) is met at every corner. Released with VCORE at VSS and the bias running, VREF
fails the row's 50 us at ss_cold.

After both trims the box TC is 1.77, 2.77 and 1.10 ppm/C at tt, ss_cold and ff_hot, and
VREF stays within 1.35 mV of 1.200 V from -40 to 125 C. Over 10 mismatch seeds at each corner
the TC is at most 7.61 ppm/C and the band at most 1.670 mV. The silicided end of R1 cancels
most of the core's curvature, and the centred curvature left is 1.31, 1.43 and 1.18 ppm/C.
With the gain trim alone (TC code 16) the TC is 1.8, 26.5 and 17.2 ppm/C at the three
corners, and 3.21 to 28.51 ppm/C over 10 seeds at tt. A part that must meet the TC limit
with margin at the slow corner should take both trims.

## Typical curves

VREF against temperature at the gain code that the search finds at 27 C, TC code 16, from the tc
bench:

![VREF against temperature](plots/vref_temperature.png)

VREF against temperature after the TC search and the gain search at 27 C, from the tc2 bench:

![VREF against temperature after both trims](plots/vref_temperature_two_trims.png)

VREF against code at tt, transistors and the real-number model:

![VREF against code](plots/vref_code.png)

Start-up from a 10 us VDD ramp at tt, with VDDD 20 us late and both codes at 16:

![start-up](plots/startup.png)

Rejection from VDD to VREF with 100 pF:

![PSRR](plots/psrr.png)

Output noise density at tt, from .noise:

![noise](plots/noise.png)

The trim array (211 by 142 um):

![trim array layout](trim_array_layout.png)

## Production trim

Both codes are searched at 27 C in one insertion, the TC code first. The tester needs a
comparator on VREF whose threshold it can set to two values, and the controller's phase input.

| Phase | phase | Threshold | Code searched | Code held | Fuse bits |
|---|---|---|---|---|---|
| 1 | 1 | V_TC = 1.2041 V | TC code, TCTRIM4..0 | gain code at 16 | fuse[9:5] |
| 2 | 0 | 1.20125 V | gain code, TRIM4..0 | TC code at its result | fuse[4:0] |

V_TC is G16 VB* plus half a TC step. VB* is the 27 C value of VB at which the TC search centres
the corners' TC codes, and G16 is the divider's gain at gain code 16. Both come from transistor
runs of the TC search at tt, ss and ff on the curvature-corrected core. V_TC is a constant of the
product, the same for every part, and the tester must hold it to 0.3 mV, because each 1 mV of
error turns into about 2.8 ppm/C on every part. The second threshold is the 1.200 V target plus
half a gain step, as in the gain-only procedure below.

1. Apply VDD (2.7 to 3.6 V) first, then VDDD. The macro starts on its own and settles at its
   code-16 value within 50 us of the VDD ramp. VREF moves to the codes on the pins only once
   VDDD is present.
2. Hold rst_n low, with start low, and run clk. After reset both codes follow stored. On a part
   whose unprogrammed fuses read 0 both codes are 0, and VREF sits near 1.13 V.
3. Set the threshold to V_TC and phase to 1. Keep cmp driven from the comparator: 1 while VREF is
   above the threshold.
4. Raise start and keep it high until done. The gain code is held at 16 during this search. The
   first trial TC code (16) appears at the second clock edge after the first edge that sees start
   high, and each of the five compares takes WAIT clocks.
5. Lower start, set the threshold to 1.20125 V and phase to 0, and wait two clocks. phase passes
   the same two-flop synchroniser as start, so it must be steady when start rises.
6. Raise start and keep it high until done. The TC code keeps its result.
7. When done rises, read fuse[9:0]. Its halves equal tccode and code, and VREF now sits at the
   trimmed value. Measure VREF and check it against 1.200 V +-3 mV.
8. Program all ten fuse bits.
9. Read the programmed codes back: pulse rst_n low (or cycle the power) with start low. done and
   fuse return to 0 and both codes follow stored. Measure VREF again. It must equal the value of
   step 7 within the comparator's resolution.

The controller samples cmp at the last clock of each compare through its two-flop synchroniser,
so VREF must have settled and the comparator must have decided within WAIT - 2 clocks. The table
gives the time from a code step until VREF stays within 0.25 mV of its final value, with 100 pF on
VREF (codestep and tccodestep benches, macro). A TC step settles faster than a gain step at every
corner. At WAIT = 20 the clock period must be at least (7.0 us + the comparator's delay) / 18,
which allows up to about 2.5 MHz, and at 1 MHz both searches take about 206 us.

| Corner | Gain 16 to 0 | Gain 0 to 31 | Gain 31 to 0 | TC 16 to 0 | TC 0 to 31 | TC 31 to 0 |
|---|---|---|---|---|---|---|
| tt | 3.72 us | 4.24 us | 4.20 us | 3.20 us | 3.18 us | 3.62 us |
| ss_cold | 6.06 us | 7.03 us | 6.91 us | 5.27 us | 5.33 us | 5.99 us |
| ff_hot | 2.14 us | 2.38 us | 2.40 us | 1.57 us | 1.51 us | 1.83 us |

The gain search alone, with the TC code left at 16, is the five-step procedure of the first
release and keeps its figures (rows function_tt to tc_mismatch above). Use it for parts that need
only the 27 C value. Leave phase low, tie the TC half of stored to 16 (10000) where no TC fuses are
fitted, and run steps 1, 2 and 5 to 9 with the gain threshold alone.

A start held high through reset launches no new search, because the synchroniser resets high. A
new search needs start to be seen low at a clock edge and then to rise.

## Power-down

PD is a VDDD-level input, high to power down, and it passes the level shifter with the codes.
While PD is high every bias mirror is off, the start-up's pull-up chain is open, the error
amplifier's output and VCORE are pulled to VSS, and an NMOS switch holds VREF at VSS, so a
regulator never sees a floating reference. The level shifter and its VDDD-absent detector stay
powered, so the codes on TRIM4..0 and TCTRIM4..0 are held through a power-down, and the detector's
chain sets most of the power-down current. While VDDD is absent PD reads low.

When PD falls, the macro starts again from the zero state as it does on a supply ramp, with the
codes that the pins hold at that moment. The error amplifier's compensation capacitor keeps its
working charge through a power-down, which is what makes the wake fast. The powerdown bench holds
PD high for 30 us. A much longer power-down at 125 C can let that charge leak away, and the wake
then takes longer. This was not simulated.

The rows of the power-down mode are in the table under Electrical characteristics. In power-down
the macro draws 40.9 nA at tt and at most 276 nA at ff_hot, VREF stays within 0.07 mV of VSS, and
VREF is back within 1.2 mV of its final value 14.1 us after PD falls at worst (ss_cold).

A PD cycle at tt, from the powerdown bench, with the supply current on the right-hand axis:

![PD cycle](plots/powerdown.png)

Hold PD low during a trim search. PD raised for 10 us while bit 3 of a gain search was on trial at
tt (`benches/pd_search.sp`, run once outside CI) took VREF below 10 mV within 1 us, and VREF was
back above 1.18 V 7.2 us after PD fell. The trim pins kept code 8 throughout. The compare of bit 3
came about 8 us after the wake, with VREF at 1.182 V against the threshold of 1.20125 V, so the bit
was decided as it would have been without the power-down, and the search ended at code 15 with
1.2008 V, the code and VREF of function_tt. A wake just before a close compare would give a wrong
bit, because VREF is still rising. A code that changes while PD is high takes effect at the wake.
Code 16 stepped to 0 in power-down settled 7.9 us after the wake at 1.1645 V, and a step from 0
to 31 followed 1 us later by a power-down settled 8.7 us after the wake at 1.2421 V, neither with
any overshoot (`benches/pd_codestep.sp` at tt). pd_search ran by `signoff sim` at tt on revision
2bdfd94, and pd_codestep as a scratch ngspice run of that revision's deck with the
truncation-error setting of the current deck, with the trim array extracted and the other blocks
as schematics. That circuit had the earlier power-down switches at the nulling resistor and on PB
(see Where the figures come from), and neither run was repeated on the final one.

## Real-number model

`model/heron_trim_model.sv` gives VREF against temperature, supply and code in SystemVerilog
real numbers:

    p(k)    = (TCR0 + k) / (TCR0 + 31 - k)
    A(k)    = (1 + p(k)) ln(NRATIO p(k)) / ((1 + p(16)) ln(NRATIO p(16)))
    B(k)    = p(k) ln(NRATIO p(k)) / (p(16) ln(NRATIO p(16)))
    VBE(T)  = VG0 - (VG0 - VBE0) T/T0 - ETA VT ln(T/T0) + VT ln B(tccode)
    VB(T)   = (1 + TNF (T - T0)) (VBE(T) + VPTAT0 A(tccode) T/T0 (1 + KPTAT (T - T0)))
    VREF    = VB(T) RTOT / (RB + 31 - code) (1 + KVDD (VDD - VDD0)) + offset

T0 is 300.15 K and VT is kT/q. p is the legs' current ratio that the TC code k sets, A scales
the PTAT term and B Q1's current, both against TC code 16, and NRATIO is the emitter-area ratio
(8). KPTAT is the PTAT term's own TC, which the silicided end of R1 gives it. Its bend in T
squared cancels most of ETA's. TNF (1.5e-4/K) is the temperature coefficient of NF in the kit's
npn13G2 card, which scales the whole core voltage. The model bench (`benches/model.py`) fits the
other parameters at the corner where it runs from three transistor runs: RB and RTOT from the
sweep of the 32 codes at 27 C (1/VREF is a straight line in code), VG0, VBE0 and ETA from Q1's VBE
over -40 to 125 C, VPTAT0 and KPTAT from VREF over the same range at code 16, and KVDD from VREF over VDD
from 2.7 to 3.6 V, and TCR0 from the sweep of the 32 TC codes at gain code 16. It then runs the
model in Icarus on the same points. The offset input stands
in for process and mismatch in the controller's testbench.

| Parameter | Fit at tt | Unit |
|---|---|---|
| VG0 | 1.0530 | V |
| VBE0 | 0.65299 | V |
| ETA | 1.4295 | |
| VPTAT0 | 0.37073 | V |
| KPTAT | 1.814e-4 | 1/K |
| TNF | 1.5e-4 (kit) | 1/K |
| RTOT | 564.03 | string units |
| RB | 464.85 | string units |
| TCR0 | 458.14 | tap units |
| NRATIO | 8 (drawn) | |
| KVDD | -1.65e-5 | 1/V |
| VDD0 | 3.3 | V |

At tt the model meets the transistors within 0.0007 mV over the 32 codes (row model_agreement),
0.0009 mV over the 32 TC codes at gain code 16 (row model_tc_agreement), 0.027 mV over -40 to
125 C at code 16, and 0.001 mV over VDD from 2.7 to 3.6 V. Without KPTAT the temperature error
was about 1.9 mV on the corrected core. A straight line through the same 32 codes misses them by
0.82 mV, so the 1/x law is needed to stay inside the 1 mV agreement limit. RB and RTOT lie within
0.3% of the drawn 465 and 564 units, since the replica returns the bases' current to VB. The
fitted TCR0 is 3% below the drawn 473, and the tap heads and the switch resistance in the
unselected branches were not checked as causes. The module's defaults are the fit at tt made on
the corrected core before the power-down switches, within 0.01% of the table, and the
controller's testbench uses them.

## Where the figures come from

The electrical table, the model fit and the plots come from `.ci/run` in a clean clone of
revision 186854f, which ran `make test` (the unit tests, then `signoff run` on
`signoff/trim_array.toml` and `signoff/heron_trim.toml`) and then `make plots` on the same runs.
Both ended in `SIGNOFF PASS`. The plots above are copies of that run's `build/plots`, drawn by
`scripts/plot_datasheet.py` from the tables that the tc, tc2, model, startup, powerdown, psrr
and noise benches leave in `build/signoff/heron_trim/spec`.

The settling times of code steps are not rows and CI does not run their benches. They come from
`signoff sim signoff/heron_trim.toml codestep` and `tccodestep` at tt, ss_cold and ff_hot on
revision 2bdfd94, whose circuit is that of d9b39b4 (extracted array, other blocks schematic). That
circuit differs from the final one only in two power-down switches: an 8 um PMOS alone where the
nulling resistor now has a transmission gate, both conducting in operation in series with its
64 kOhm, and a pull-up on PB that is off in operation. The runs with PD toggled under Power-down
are named there, and were made on the same circuit.

V_TC comes from transistor runs of the TC search at tt, ss and ff, each at its corner's supply,
on the schematic of the curvature-corrected core.

The crossings of the ranges and the mismatch record are in `doc/crossings.md` and
`doc/mismatch.md`, each with the revision that it ran on.
