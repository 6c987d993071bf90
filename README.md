# heron-trim

heron-trim is a trimmed 1.200 V bandgap reference for IHP SG13G2, delivered as a hard macro for a
power-management chip whose regulators all regulate against it. A Brokaw cell of npn13G2
transistors sets the base voltage, a divider with a 32-tap string scales it to 1.200 V, and a
unity-gain buffer drives VREF into 100 pF. A 5-bit trim with a 2.5 mV step is set in production by a
binary search of five compare steps against the tester's compare bit. The macro runs from 2.7 to
3.6 V (VDD), takes its trim code at 1.2 V logic levels (VDDD), and works from -40 to 125 C.

The selected tap of the string connects to the bases through a tree of transmission gates, so the
switches carry only base current and their resistance stays out of the divider ratio. The trim
string, its tap tree and the divider around it are drawn as one array, and every bench of the
macro simulates that array as extracted from its layout.

## Block diagram

```
 VDD ─┬────────────┬───────────────────┬─────────────────────┐
      │            │                   │                     │
 ┌────┴────┐  ┌────┴────────┐  C1, C2 ┌┴───────────┐  VCORE  ┌┴──────────┐
 │ startup ├─►│ brokaw_core ├────────►│ error_amp  ├────┬───►│  buffer   ├──► VREF
 └──▲──┬───┘  │ Q1 32 units │         │ two-stage  │    │    │ two-stage │    100 pF
    │  │ kick │ Q2 256 units│         │ Miller     │    │    │ Miller    │
    │  └─────►│ R1 R2 loads ├─IB_EA──►└────────────┘    │    └─────▲─────┘
    │ SENSE   │ hv cascodes ├─IB_BUF──────────────────────────────┘
    └─────────┤ bias leg Q3 │                           │
              └──────▲──────┘                           │
                     │ VB (bases)                       │
              ┌──────┴──────────────────────────────────┴──┐
              │ trim_array (drawn): RT, 32-tap string, RB   │
              │ five-level transmission-gate tap tree       │
              └──────▲──────────────────────────────────────┘
                     │ T4..T0, TB4..TB0 (VDD levels)
              ┌──────┴──────┐
 TRIM4..0 ───►│ level_shift │
              └─────────────┘
 trim_ctrl (SystemVerilog) runs the search in the trim testbench and drives TRIM4..0
```

## Results

The macro's figures come from one run of `signoff run signoff/heron_trim.toml` on this tree, made
by `.ci/run` in a clean clone. In those benches the trim array is its netlist extracted from the
drawn layout (capacitance only), and the core, error amplifier, start-up, level shifter and buffer
are schematics with estimated wire loads. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C)
and ff_hot (3.6 V, 125 C).

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | VREF after the controller's search, whole macro | 1.197 to 1.203 V | 1.19955 |  |  |
| function_corners | VREF after the search at each corner | 1.197 to 1.203 V | 1.19955 | 1.19897 | 1.19935 |
| trimmed_27c | VREF after the search at 27 C, each process corner | 1.197 to 1.203 V | 1.19955 | 1.19964 | 1.19965 |
| trimmed_mismatch | VREF after the search rule, 10 mismatch seeds at tt | 1.197 to 1.203 V | 1.19887 to 1.20118 |  |  |
| trim_step | mean trim step | 2.0 to 3.0 mV | 2.511 |  |  |
| trim_span | span margin around 1.200 V | 0 mV or more | 38.46 | 35.03 | 30.51 |
| dnl | largest DNL | 0.5 LSB or less | 0.0639 | 0.0640 | 0.0638 |
| monotonic | smallest step | 0 mV or more | 2.360 | 2.365 | 2.347 |
| tc | box TC, -40 to 125 C, at the code found at 27 C | 60 ppm/C or less | 5.93 | 29.58 | 16.00 |
| tc_mismatch | the same TC, 10 mismatch seeds at tt | 60 ppm/C or less | 5.45 to 23.97 |  |  |
| psrr | rejection from VDD at 1 kHz, 100 pF | 50 dB or more | 69.74 | 63.52 | 80.59 |
| settle | settling after a 10 us ramp, VDDD 20 us late | 50 us or less | 14.69 | 22.92 | 11.38 |
| overshoot_fast_ramp | VREF above its final value, 10 us ramp | 12 mV or less | 0.005 | 0 | 2.28 |
| overshoot_slow_ramp | VREF above its final value, 1 ms ramp | 12 mV or less | 1.90 | 0.42 | 1.03 |
| startup_off | start-up injection once settled | 100 nA or less | 3.6e-23 | 5.2e-32 | 1.4e-15 |
| startup_recover | recovery from forced wrong states, worst | 50 us or less | 8.59 | 15.98 | 4.78 |
| vce_max | highest npn13G2 VCE during the ramp | 1.4 V or less | 0.880 | 0.896 | 0.820 |
| startup_slow | settling after the end of a 1 ms ramp | 50 us or less | 0 | 0 | 0 |
| buffer_pm | buffer phase margin, 100 pF | 55 deg or more | 82.09 | 82.52 | 81.43 |
| core_pm | core loop phase margin | 55 deg or more | 92.50 | 103.13 | 76.91 |
| supply_current | supply current | 120 uA or less | 94.67 |  |  |
| psrr_wrong_state | psrr runs held in a wrong state that print a figure | 0 | 0 |  |  |
| psrr_nodeset | psrr change when the operating point starts in a wrong state | 0.1 dB or less | 0 |  |  |
| tc_stretch | box TC (stretch) | 30 ppm/C or less | 5.93 | 29.58 | 16.00 |
| noise_stretch | output noise, 10 Hz to 100 kHz (stretch) | 40 uVrms or less | 43.48 |  |  |

The drawn array alone is judged by `signoff run signoff/trim_array.toml` on its extracted netlist,
which also runs the kit's DRC (no violation) and LVS (678 devices and 14 ports match).

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| array_dnl | largest DNL of the TAP voltage over the 32 codes | 0.5 LSB or less | 0.0043 | 0.0022 | 0.0020 |
| own_lub | N+ area outside NWell further than 20 um from a substrate tie | 0 | 0 |  |  |
| own_wide_spacing | wide-metal spacing faults (Metal1 to Metal5, TopMetal2) | 0 | 0 |  |  |

Rows overshoot_fast_ramp, overshoot_slow_ramp, tc_mismatch, psrr_wrong_state, psrr_nodeset, own_lub
and own_wide_spacing are the project's own. The ss_cold and ff_hot entries of trimmed_27c and tc are
taken at 27 C with that corner's process and supply. A startup_slow of 0 us means that VREF was
already within 1.2 mV of its final value when the 1 ms ramp ended. Supply current includes the trim
pins' VDDD current. The noise is an estimate from .noise and misses the stretch row, with the core
(R2's thermal noise) as the largest share. The rows of the real-number model and of the
controller's bench, reset test and flow are not built yet. They, the unmet stretch row and every
other part still to come are listed in `signoff/pending`, which CI prints.

Two planted faults are caught: crossed level-shifter outputs of bits 3 and 2 fail row monotonic,
and two tap wires swapped in the layout script fail LVS of the array.

The crossings of the ranges are recorded in `doc/crossings.md`, and the TC and untrimmed VREF over
100 mismatch seeds in `doc/mismatch.md`.

## Layout

![trim array layout](doc/trim_array_layout.png)

The trim array is 210 by 142 um. Its 554 rppd units sit in 19 rows of 33 with a ring of tied
dummies. The 31 string units fill the middle row, and the RT and RB units fill row pairs placed
symmetrically about it, so that a linear gradient cancels to first order in each kind. The tap
tree stands beside the array in six columns, each with its own substrate and well ties.
`scripts/draw_trim_array.py` draws it from the kit's PCells, and `make layout` writes
`build/gds/trim_array.gds`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground |
| VDDD | supply | 1.08 to 1.32 V, logic level of the trim inputs |
| TRIM4..TRIM0 | input | trim code, TRIM4 the MSB; a higher code gives a higher VREF |
| VREF | output | 1.200 V after trim, for a load of 100 pF |

With VDDD absent the level shifter holds code 16, so VREF comes up near its untrimmed value before
the logic supply does.

## Trim procedure

The tester compares VREF against 1.20125 V (1.200 V plus half a step). For bit 4 down to bit 0 the
controller sets the bit, waits WAIT clocks, and clears the bit again when VREF is above the
threshold. The result is the largest code whose VREF is at or below the threshold. The code is held
on the fuse outputs, and after a power cycle the controller drives the code read back from the fuses
(`stored`).

## Using the project

You need the tools that this machine provides: `signoff` (the project's sign-off command), ngspice
45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module, Magic and Netgen
(used by `signoff` for LVS and extraction), Icarus Verilog, Yosys, OpenROAD and OpenSTA (`sta`)
with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3, awk and make. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is
on the pending list.

The main job draws the trim array and trims the whole macro at typical, printing the code and VREF:

    make trim

The tests run the unit tests of the measurement and rule scripts and then the whole sign-off of
both configurations at every corner:

    make test

`make core` prints the core's zero-TC base voltage, VBE, beta and headroom figures. Two records
take longer than CI and are written to `doc/`: `make crossings` runs each block's shortest bench
at the crossings of the ranges, and `make mismatch` runs the TC bench on 100 mismatch seeds.
`make plot` redraws the layout picture.

After a sign-off run, `make plots` draws the datasheet plots into `doc/plots` from the tables that
the tc, psrr, startup, noise and model benches leave in `build/signoff/heron_trim/spec`. It needs
matplotlib (`python3 -m pip install matplotlib`) and fails when any table is missing or cannot be
read.

`make flow` takes the trim controller through the kit's stock OpenROAD-flow-scripts flow for
ihp-sg13g2 into `build/flow`, from `flow/config.mk` and `flow/constraint.sdc`, and prints the
violations left after detailed routing and the worse of setup and hold slack at the slow and fast
corners. The flow repairs both corners at once. Each corner is then timed on its own with the kit's
Liberty, the routed SPEF and a 5% derate. The clock is constrained at 20 ns, although the tester
runs it near 1 MHz. On this tree the run took about 40 s and printed these figures.

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.291 |
| slack_fast_ns | 0.123 |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level in `heron_trim.spice` |
| rtl/ | the trim controller and its co-simulation wrapper |
| flow/ | the controller's flow configuration, constraints, routing tracks and timing scripts |
| benches/ | ngspice testbenches, one a row group, the command benches and the crossing corners |
| scripts/ | the trim array netlist generator and layout script, the rule check, the measurements, the records and the flow script |
| signoff/ | both configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the design review, the design failures, the crossings and mismatch records, the layout picture |
