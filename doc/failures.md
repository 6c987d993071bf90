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
The whole macro solves its operating point at every code but 0, where gmin and source stepping both
fail and ngspice falls back to a slow transient operating point. This is a convergence failure and
not a wrong state, because a DC sweep reaches code 0 from code 16 with VREF where it belongs. The
code-sweep benches therefore sweep up and down from code 16. The cause inside the level shifter or
the tap tree is not yet found.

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
