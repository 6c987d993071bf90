# heron-trim

heron-trim is a trimmed 1.200 V bandgap reference for IHP SG13G2, delivered as a hard macro for a
power-management chip whose regulators all regulate against it. A Brokaw cell of npn13G2
transistors sets the base voltage, a divider with a 32-tap string scales it to 1.200 V, and a
unity-gain buffer drives VREF into 100 pF. A 5-bit gain trim with a 2.5 mV step is set in
production by a binary search of five compare steps against the tester's compare bit. A second
5-bit trim sets the TC: it moves the error amplifier's inputs along taps of the two collector
loads, which scales the PTAT term by about 0.45% a step, and it is searched at 27 C in the same
insertion, ahead of the gain search. The macro runs from 2.7 to 3.6 V (VDD), takes both codes at
1.2 V logic levels (VDDD), and works from -40 to 125 C. Both codes read 16 while VDDD is absent.
R1 ends in a silicided resistor, whose TC bends the PTAT term against the curvature of VBE, so the
TC after both trims is a few ppm/C. A PD input (VDDD levels, high to power down) turns every bias
off and holds VREF at VSS, and the macro then draws tens of nA.

The selected tap of the string connects to the bases through a tree of transmission gates, so the
switches carry only base current and their resistance stays out of the divider ratio. A replica of
Q1 returns the bases' current to VB, so that the divider carries almost none of it. The TC taps
feed MOS gates through PMOS trees, so their switches carry no current at all. The trim string, its
tap tree and the divider around it are drawn as one array, and every bench of the macro simulates
that array as extracted from its layout.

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
 trim_ctrl (SystemVerilog, 1.2 V logic) runs both searches against the tester's compare bit,
 drives TRIM4..0 and TCTRIM4..0 and leaves both codes on its fuse pins
```

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of revision 186854f, which ran
`signoff run` on both configurations. Both ended in `SIGNOFF PASS`: every row was met, all six
planted faults were caught, and the unit tests passed (222). The run took 44 minutes (2,618 s) on
8 cores, 38.5 of them in heron_trim's rows and 4.2 in its faults, over the 30 minutes aimed at.
One operating point of the whole macro from scratch takes about 1,500 Newton iterations, about
20 s on one thread at tt with KLU (ngspice `rusage` in a scratch run of the psrr deck), and each
TC-code step about as many, so the 33 runs of tc2 and the TC-code tables are most of CI (see
`doc/failures.md`, slow DC solutions and CI at 48 minutes). The corners are
tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C) and ff_hot (3.6 V, 125 C). In the source column, "macro"
means the whole macro with the trim array extracted from its drawn layout (capacitance only) and
the core, TC trim, error amplifier, start-up, level shifter and buffer as schematics with estimated
wire loads. "RTL on the model" is the controller in Icarus around the real-number model, and
"routed controller" is its netlist after the kit's stock OpenROAD flow. Every row runs at TC code
16 unless it names both trims.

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

The drawn array alone is judged by `signoff run signoff/trim_array.toml` on its extracted netlist,
which also runs the kit's DRC (no violation) and LVS (688 devices and 14 ports match).

| Row | Figure | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| array_dnl | largest DNL of the tap voltage over the 32 codes | 0.5 LSB or less | extracted array | 0.0043 | 0.0022 | 0.0020 |
| own_lub | N+ area outside NWell beyond 20 um of a substrate tie | 0 | drawn array | 0 |  |  |
| own_wide_spacing | wide-metal spacing faults | 0 | drawn array | 0 |  |  |

Rows overshoot_fast_ramp, overshoot_slow_ramp, tc_mismatch, psrr_wrong_state, psrr_nodeset, own_lub,
own_wide_spacing and every row from controller_two_trims down are the project's own. The ss_cold
and ff_hot entries of trimmed_27c, tc and the rows after both trims are taken at 27 C with that
corner's process and supply, and the tc2 bench then sweeps -40 to 125 C itself. A startup_slow of
0 us means that VREF was already within 1.2 mV of its final value when the 1 ms ramp ended. Supply
current includes the trim pins' VDDD current. The noise is an estimate from .noise.

After both trims the TC is 1.77, 2.77 and 1.10 ppm/C at tt, ss_cold and ff_hot, and the
stretch row of 6 ppm/C at tt is met. The silicided end of R1 gives the PTAT term a TC of about
1.8e-4 per K (KPTAT, fitted by the model bench), whose bend in T squared cancels most of VBE's
T ln(T), and 24 npn13G2 devices held off on Q1's collector balance the collector leakage of Q2's
larger array above 100 C. Once the slope at 42 C is removed, tc2 leaves 1.31, 1.43 and
1.18 ppm/C of centred curvature (curvature_ppm), so most of what remains is slope from the
TC step and V_TC. The curve now bends up slightly, so VREF's maximum sits at 125 C (tc2's
zero_slope_c). The production threshold V_TC is 1.2041 V. With the gain trim alone the TC is
26.5 ppm/C at ss_cold.

In power-down the macro draws 40.9 nA at tt and at most 276 nA over the corners, with VREF
within 0.07 mV of VSS, and after PD falls VREF settles within 1.2 mV in at most 14.1 us. The
buffer's headroom replica holds VREF at VSS until VDD reaches about 1.9 V, because the corrected
core's lower VB lets the core loop ring on a slow ramp below that (`doc/failures.md`).

Six planted faults are caught, each by its row: crossed level-shifter outputs of bits 3 and 2
(monotonic), swapped true and complement outputs of bit 0 (model_agreement), a fuse register that
takes the trial code before its last clear (controller_bench), two tap wires of a TC tap tree
crossed (tc_code_monotonic), the start-up pull-up's power-down switch held on (pd_current_tt),
and two tap wires swapped in the layout script (LVS of the array). The TC-tap fault reruns
tcsteps at tt alone, through the row tc_code_monotonic_tt. `signoff/pending` is empty.

The crossings of the ranges are recorded in `doc/crossings.md`, from `make crossings` on revision
de8e68b, whose circuit is the one that CI ran. Every row was met at all eight crossings, with the
cascode-bias margin at least 155 mV. The TC over mismatch in `doc/mismatch.md` comes from
`make mismatch` on the same revision (after both trims, 0.45 to 6.67 ppm/C and a band of at most
1.942 mV over 30 seeds at tt). CI's own mismatch rows (10 seeds at each corner) are in the table
above.

## Layout

![trim array layout](doc/trim_array_layout.png)

The trim array is 211 by 142 um. Its 564 rppd units sit in 21 rows of 33 with a ring of tied
dummies. The 31 string units fill the middle row, and the RT and RB units fill row pairs placed
symmetrically about it, so that a linear gradient cancels to first order in each kind. The tap
tree stands beside the array in six columns, each with its own substrate and well ties.
`layout/trim_array.py` draws it from the kit's PCells, and `make layout` writes
`build/gds/trim_array.gds`.

## Ports and trim

The pins, the trim controller's ports and the production trim procedure are in the datasheet,
`doc/datasheet.md`, with the model's equations and the main curves.

## Using the project

You need the tools that this machine provides: `signoff` (the project's sign-off command), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module, Magic and Netgen
(used by `signoff` for LVS and extraction), Icarus Verilog, Yosys, OpenROAD and OpenSTA (`sta`)
with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with matplotlib
for the plots, awk and make. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which is
empty now. A stretch row gates nothing.

The main job draws the trim array and trims the whole macro at typical, with the controller in
Icarus through d_cosim, printing the code and VREF:

    make trim

The tests run the unit tests and then the whole sign-off of both configurations at every corner:

    make test

`.ci/run` installs matplotlib when it is missing, runs `make test`, and then draws the datasheet
plots from that run into `build/plots`. `make plots` draws them into `doc/plots` after your own
sign-off run.

Other targets print one group of figures. `make core` gives the core's zero-TC base voltage, VBE,
beta and headroom, `make ctrl_bench` and `make ctrl_reset` run the controller's testbench and
reset test in Icarus, and `make flow` takes the controller through the kit's stock
OpenROAD-flow-scripts flow into `build/flow`. Two records take longer than CI and are written to
`doc/`: `make crossings` runs each block's shortest bench at the crossings of the ranges, and
`make mismatch` runs the TC bench after both trims on mismatch seeds at tt and the gain-only TC
bench on 10 seeds at ss and ff. `make plot` redraws the layout picture.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level in `heron_trim.spice`; `trim_array.spice` and `tc_trim.spice` are generated by the scripts of the same names |
| rtl/ | the trim controller and its co-simulation wrapper |
| model/ | the real-number model of VREF |
| flow/ | the controller's flow configuration, constraints, routing tracks and timing scripts |
| benches/ | ngspice testbenches, one a row group, the command benches and the crossing corners |
| layout/ | one drawing script a block (the trim array today) and `kit.py`, which loads the kit's PCells and the npn13G2 cell for them |
| scripts/ | the trim array and TC trim netlist generators, the rule check, the measurements, the model fit, the records, the plots and the flow script |
| signoff/ | both configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the crossings and mismatch records, the layout picture |
