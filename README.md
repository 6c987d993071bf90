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
 trim_ctrl (SystemVerilog, 1.2 V logic) runs the search against the tester's compare bit,
 drives TRIM4..0 and leaves the code on its fuse pins
```

RESULTS

## Layout

![trim array layout](doc/trim_array_layout.png)

The trim array is 210 by 142 um. Its 554 rppd units sit in 19 rows of 33 with a ring of tied
dummies. The 31 string units fill the middle row, and the RT and RB units fill row pairs placed
symmetrically about it, so that a linear gradient cancels to first order in each kind. The tap
tree stands beside the array in six columns, each with its own substrate and well ties.
`scripts/draw_trim_array.py` draws it from the kit's PCells, and `make layout` writes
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
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which is empty
now.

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
`make mismatch` runs the TC bench on 100 mismatch seeds. `make plot` redraws the layout picture.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level in `heron_trim.spice` |
| rtl/ | the trim controller and its co-simulation wrapper |
| model/ | the real-number model of VREF |
| flow/ | the controller's flow configuration, constraints, routing tracks and timing scripts |
| benches/ | ngspice testbenches, one a row group, the command benches and the crossing corners |
| scripts/ | the trim array netlist generator and layout script, the rule check, the measurements, the model fit, the records, the plots and the flow script |
| signoff/ | both configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the crossings and mismatch records, the layout picture |
