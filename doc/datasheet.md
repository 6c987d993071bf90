# heron-trim datasheet

heron-trim is a trimmed 1.200 V bandgap reference for IHP SG13G2, delivered as a hard macro. A
Brokaw cell of npn13G2 transistors (Q1 of 32 units and Q2 of 256, an 8:1 emitter-area ratio) sets
the base voltage VB, near 1.04 V. A divider from the core output to VSS feeds VB back from one of
32 taps, so the core output is VB times the divider's gain. A two-stage unity-gain buffer drives
that voltage onto VREF and into 100 pF. A 5-bit code moves the tap, and one step moves VREF by
about 2.5 mV. The code is found in production by a binary search of five compares, and is then
programmed into fuses.

The taps connect to the bases through a tree of transmission gates, so the switches carry only
base current and their resistance stays out of the gain. The string, its tap tree and the divider
resistors around it are drawn as one array of rppd units with dummies, and every figure of the
macro below was taken with that array extracted from its layout.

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

 tester ──clk, start, cmp──► trim_ctrl ──code[4:0]──► TRIM4..0
 fuses  ──stored[4:0]──────►           ──fuse[4:0], done──► fuse programmer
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
| TRIM4..TRIM0 | input | VDDD levels | trim code, TRIM4 the MSB |
| VREF | output | 1.200 V after trim | reference, for a load of 100 pF |

While VDDD is absent, the level shifter holds code 16, so VREF comes up near its untrimmed value
before the logic supply does. The trim inputs carry no DC current once settled.

### Trim controller

`trim_ctrl` is synthesisable SystemVerilog for the chip's 1.2 V logic. It is not part of the hard
macro. It is placed in the digital domain and drives TRIM4..TRIM0.

| Pin | Direction | Function |
|---|---|---|
| clk | input | search clock from the tester, 1 MHz nominal |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a search, resynchronised in two flops |
| cmp | input | tester's compare bit, 1 when VREF is above the threshold, resynchronised in two flops |
| stored[4:0] | input | code read back from the fuses |
| code[4:0] | output | to TRIM4..TRIM0 |
| fuse[4:0] | output | search result for the fuse programmer, 0 until a search ends |
| done | output | high when a search has ended and fuse holds its result |
| WAIT | parameter | clocks for each compare, 20 by default |

After reset, and until a search starts, code follows stored. A search takes bit 4 down to bit 0.
It sets the bit, waits WAIT clocks, and clears the bit when cmp was 1 two clocks before the end of
the wait. The result is the largest code whose VREF is at or below the threshold, or code 0 when
none is.

## Electrical characteristics

Every figure below is from the CI run of `signoff run signoff/heron_trim.toml` and
`signoff run signoff/trim_array.toml` (`.ci/run` in a clean clone, named under
[Where the figures come from](#where-the-figures-come-from)). The corners are tt (3.3 V, 27 C),
ss_cold (slow process, 2.7 V, -40 C) and ff_hot (fast process, 3.6 V, 125 C). The worst corner is
given. In the source column, "macro" means the core, error amplifier, start-up, level shifter and
buffer as schematics with estimated wire loads, with the trim array extracted from its layout.

| Row | Parameter | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|---|
FIGURES_TABLE

The rows overshoot_fast_ramp, overshoot_slow_ramp, tc_mismatch, psrr_wrong_state and psrr_nodeset
are the project's own, from its design reviews. The rows of trimmed_27c and tc at ss_cold and
ff_hot are taken at 27 C with that corner's process and supply. The noise is an estimate from
.noise and misses the stretch row (see `doc/failures.md`).

## Typical curves

VREF against temperature at the code that the search finds at 27 C, from the tc bench:

![VREF against temperature](plots/vref_temperature.png)

VREF against code at tt, transistors and the real-number model:

![VREF against code](plots/vref_code.png)

Start-up from a 10 us VDD ramp at tt, with VDDD 20 us late:

![start-up](plots/startup.png)

Rejection from VDD to VREF with 100 pF:

![PSRR](plots/psrr.png)

Output noise density at tt, from .noise:

![noise](plots/noise.png)

The trim array (210 by 142 um):

![trim array layout](trim_array_layout.png)

## Production trim

The tester needs a comparator on VREF with its threshold at 1.20125 V, which is the 1.200 V target
plus half a step. The search then leaves VREF between 1.19875 and 1.20125 V at the test
temperature. Trim at 27 C, because the TC figures above are taken at the code found at 27 C.

1. Apply VDD (2.7 to 3.6 V) first, then VDDD. The macro starts on its own and settles within
   50 us of the VDD ramp.
2. Hold rst_n low, with start low, and run clk. After reset the controller drives the code from
   stored. On an unprogrammed part that is code 0, and VREF sits near 1.16 V.
3. Keep cmp driven from the comparator: 1 while VREF is above 1.20125 V.
4. Raise start and keep it high until done. The first trial code (16) appears three clocks after
   the first clock edge that sees start high. Each of the five compares then takes WAIT clocks.
   The controller samples cmp through its two-flop synchroniser at the last clock of each
   compare, so VREF must have settled and the comparator must have decided within WAIT - 2
   clocks. A code step of up to 31 codes settles to within 0.25 mV in CODESTEP_US us (codestep
   bench, worst corner), so at WAIT = 20 the clock may run up to MAX_CLOCK_MHZ MHz less the
   comparator's own delay. At 1 MHz the whole search takes 103 us.
5. When done rises, read fuse[4:0]. It equals code, and VREF now sits at the trimmed value.
   Measure VREF and check it against 1.200 V +-3 mV.
6. Program fuse[4:0] into the fuses.
7. Read the programmed code back: pulse rst_n low (or cycle the power) with start low. done and
   fuse return to 0 and code follows stored, the fuse readback. Measure VREF again. It must
   equal the value of step 5 within the comparator's resolution.

A start held high through reset launches no new search, because the synchroniser resets high. A
new search needs start low for at least two clocks and then a rising edge.

## Real-number model

`model/heron_trim_model.sv` gives VREF against temperature, supply and code in SystemVerilog
real numbers:

    VBE(T)  = VG0 - (VG0 - VBE0) T/T0 - ETA VT ln(T/T0)
    VB(T)   = (1 + TNF (T - T0)) (VBE(T) + VPTAT0 T/T0)
    VREF    = VB(T) RTOT / (RB + 31 - code) (1 + KVDD (VDD - VDD0)) + offset

T0 is 300.15 K and VT is kT/q. TNF (1.5e-4/K) is the temperature coefficient of NF in the kit's
npn13G2 card, which scales the whole core voltage. The model bench (`benches/model.py`) fits the
other parameters at the corner where it runs from three transistor runs: RB and RTOT from the
sweep of the 32 codes at 27 C (1/VREF is a straight line in code), VG0, VBE0 and ETA from Q1's VBE
over -40 to 125 C, VPTAT0 from VREF over the same range at code 16, and KVDD from VREF over VDD
from 2.7 to 3.6 V. It then runs the model in Icarus on the same points. The offset input stands
in for process and mismatch in the controller's testbench.

| Parameter | Fit at tt | Unit |
|---|---|---|
MODEL_TABLE

## Where the figures come from

RUN_PARAGRAPH
