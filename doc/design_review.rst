Design review
=============

The plan was checked against the requirement by working concrete cases through it. Each fault
below was shown with a failing case before any design work, and each line names the bench or run
that now covers it. Benches named here are in ``signoff/heron_trim.toml``.

Faults in the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Every npn13G2 instance draws its own area mismatch, so a single-unit Q1 gives an untrimmed
       VREF spread of about 23 mV and the trim span covers only 1.7 sigma.
     - high
     - Q1 is 8 instances and Q2 is 64, repeated rather than multiplied, for a sigma near 8 mV.
       The second review raised them to 32 and 256 for the TC (case 9 below).
     - ``mc`` with 10 seeds (row trimmed_mismatch), and ``make mismatch``, which records VREF at
       codes 0, 16 and 31, the searched code and the TC for 100 seeds in ``doc/mismatch.md``.
   * - With VCORE pulled to VDD the bases sit above the cascoded collectors, Q1 and Q2 saturate and
       the loop gain collapses while the bias leg still conducts.
     - high
     - The start-up senses the bias leg and kicks the bases and the cascode bias directly. The
       collector bias is referred to VSS (a VGS, a VBE and a step that tracks the bias leg's
       emitter), so the collectors follow the bases in the wrong state. The VCORE clamp and the
       amplifier's hold-off were not built, because the core leaves both states in every run,
       including the lowest supply cold and hot.
     - ``recover`` from VCORE held at VDD and from every node at zero (row startup_recover),
       ``startup`` and ``slowramp`` at every corner, and ``recover`` and ``slowramp`` at ss -40 C
       2.7 V and ff 125 C 2.7 V in ``doc/crossings.md``.
   * - The zero-TC base voltage ignores the temperature scaling of NF, so it is about 1.04 V and not
       1.09 V. A gain sized for 1.09 V misses the span or the TC.
     - high
     - R1/R2 is 83/24 units and the divider gain is 1.156 at code 16. The crossings record gives
       VB of 1.028 to 1.044 V at its turning point over the eight crossing corners
       (``doc/crossings.md``, ``core`` bench, schematic).
     - ``core`` (temperature sweep of VB), then ``dac`` and ``tc`` at every corner.
   * - An AC or noise deck whose operating point lands in a dead state reads a large rejection and
       passes.
     - medium
     - Every DC, AC and noise deck runs ``benches/include/opcheck.inc`` first. It stops the deck
       with no figure unless VREF is within 1.2 V +-50 mV and the start-up current is under 100 nA.
     - ``psrr``, ``noise``, ``dac``, ``mc``, ``tc``, ``supply`` and both loop benches. The
       ``wrong_state`` bench (rows psrr_wrong_state and psrr_nodeset, tt) starts the psrr deck from
       a .nodeset in each wrong state, where the operating point leaves the state and gives the
       plain figure, and then holds each state with a bench source, where the deck must print
       nothing. Neither wrong state is a DC solution, so a .nodeset alone cannot keep the deck in
       one.
   * - The trim follows 1/Rbelow, so a straight-line model of VREF against code uses half of the
       1 mV agreement limit.
     - medium
     - The real-number model carries the 1/x law, VREF = VB RTOT / (RB + 31 - code), with both
       parameters fitted from the code sweep.
     - ``model`` at tt (row model_agreement), which also prints the straight-line error of the
       same sweep, and the unit tests of the fit on a known 1/x table in both code orders. The
       planted fault trim_bit0_inverted leaves the 1/x law and fails the row.
   * - With 5 uA legs the core alone gives about 46 uVrms, above the 40 uVrms stretch row.
     - medium
     - Legs of 10 uA and a buffer input gm of 20 uS or more. The legs now run at 19.6 uA with R2
       at 2.75 kOhm (see the noise case of the second review).
     - ``noise`` at typical (row noise_stretch).
   * - The base current flows through the divider's Thevenin resistance at the tap and drifts with
       temperature, which the TC budget left out.
     - medium
     - The divider carries 5 uA (about 27 kOhm at the tap).
     - ``tc`` at every corner, which prints the core's base current at -40 and 125 C.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A transient bench that takes VREF's final value from its own last sample passes a macro that
       stays stuck at a wrong level.
     - high
     - ``startup``, ``slowramp`` and ``recover`` take the final value from the checked operating
       point at the same code, corner and temperature, and print no figure unless VREF ends within
       1.2 mV of it.
     - ``startup``, ``slowramp``, ``recover`` at every corner.
   * - With VDD up and VDDD at 0 V a plain level shifter leaves both latch nodes undefined, and the
       tap tree can disconnect the bases.
     - high
     - A VDDD-absent detector in ``level_shift`` forces every latch to code 16 while VDDD is
       missing.
     - ``startup`` ramps VDD first and VDDD 20 us later (rows settle, startup_off, vce_max).
   * - After a power cycle the controller clears the code, so a trimmed part returns at code 0,
       about 50 mV low.
     - high
     - ``trim_ctrl`` has a ``stored`` input for the fuse readback, and its code follows it after
       reset and whenever no search result is held.
     - ``ctrl_bench`` searches, programs the found code into ``stored``, resets, and checks that
       the code follows ``stored`` (rows controller_bench, controller_cases).

Review of the first whole macro
-------------------------------

The first whole macro was read as netlists and waveforms and simulated outside CI. Every binding
row was met at the three corners, and the cases below were found beside them. The figures in the
fix column come from ``signoff sim`` runs at tt, ss_cold and ff_hot with the extracted trim array
and every other block as schematic, unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - VREF overshoots its final value by 142 to 187 mV for about 5 us at every power-up. The
       buffer's pull-up and slew boost raised VREF before its output NMOS conducted, its input pair
       had no headroom below about 1.9 V of VDD on a slow ramp, and the error amplifier's Miller
       capacitor pulled VB up during a fast ramp.
     - high
     - The buffer has no boost, a 40 uA pull-up against a 2 uA tail so that the Miller loop ends
       the rise, a headroom replica that keeps the tail and pull-up off until the input pair can
       work, and a 1 uA output sink. An RC branch in the error amplifier draws half of the Miller
       capacitor's ramp current. The largest overshoot is 2.3 mV on the 10 us ramp (ff_hot) and
       1.9 mV on the 1 ms ramp (tt).
     - Rows overshoot_fast_ramp and overshoot_slow_ramp (``startup.overshoot_mv`` and
       ``slowramp.overshoot_mv``, 12 mV or less at every corner).
   * - Box TC at the searched code reaches 65.8 ppm/C on some mismatch seeds at tt. The npn13G2
       area mismatch leaves a PTAT error that the gain trim turns into TC.
     - high
     - Q1 is 32 units and Q2 256 in a 6 x 6 grid of octets with Q1 on the diagonals, which halves
       the PTAT error. R1/R2 is 83/24. A 4 pF capacitor across the upper divider restores the
       core-loop margin that the larger emitter area took. Over 100 seeds at tt the TC has a mean
       of 14.4 ppm/C, a sigma of 7.6 ppm/C and a worst of 39.6 ppm/C, so the mean plus three sigma
       is 37.3 ppm/C (``make mismatch`` on 960f4ae, extracted trim array).
     - Row tc_mismatch (``tc.tc_ppm`` on 10 seeds at tt, 60 ppm/C or less), and ``make mismatch``
       for mean, sigma and worst over 100 seeds in ``doc/mismatch.md``.
   * - The code sweep cannot solve code 0 at ss, -40 C, 3.6 V, yet the deck writes its table with
       code 1's value copied in, and the DAC script accepts it.
     - medium
     - No circuit fault was found at code 0. The DC solution has a jump where the self-biased loop
       turns on (near 1.5 V of VDD), and each code step flips level-shifter latches, so a step
       that needs gmin stepping runs into that jump. The larger core solves code 0 from scratch at
       tt, and the sweep reaches code 0 at ss -40 C 3.6 V. ``codes.sp`` now stops with an error
       when either half of the sweep comes back short, and ``heron_measure.py`` refuses two
       neighbouring codes with the same value.
     - ``dac`` at ss -40 C 3.6 V in ``doc/crossings.md``, and the unit tests
       ``test_repeated_value_fails`` and ``test_dnl``.
   * - The cascode-bias source is in triode at ss, -40 C, 2.7 V, with VDD - VCAS at 82 mV.
     - medium
     - The second VBE of the bias stack is replaced by three units of the bias leg's emitter
       resistor carrying half its current, so the step tracks the bias leg. VCAS stays at 2.24 to
       2.32 V over the corners and VDD - VCAS is 0.455 V at ss_cold (schematic core run). The
       tightest case moved to 125 C at 2.7 V, where VDD - VCAS is 0.33 V (ss) and 0.40 V (ff) and
       the source keeps only 41 mV and 67 mV above VDSAT (``doc/crossings.md``). Every row still
       holds there.
     - ``core`` prints ``vcas_headroom_v``, the source's VDS - VDSAT, the amplifier input pair's
       VDS - VDSAT and the operating VCE of Q1 and Q3. ``startup`` gives vce_max at every corner.
   * - Output noise is 82.9 uVrms, 64% of it the 1/f noise of the buffer's NMOS mirror.
     - medium
     - The buffer's mirror is 48u/8u and its input pairs four 40u/2u devices. The error
       amplifier's degeneration is 20 kOhm with a 5 pF Miller capacitor. No filter ahead of the
       buffer is used. That gave 43.5 uVrms, with the core at two thirds of the power through
       R2's thermal noise. The core's legs then went from 9.8 to 19.6 uA with R1, R2 and the
       collector loads halved, which halves the core's noise power for about 20 uA more supply
       current.
     - ``noise`` at tt, which prints each block's share (row noise_stretch, stretch).
   * - The controller samples start without a synchroniser.
     - medium
     - ``start`` passes two flops before its edge is taken, as ``cmp`` does. The stages reset
       high, so a start held high through reset launches no search over the programmed code.
     - ``ctrl_bench`` moves the start rise from 3 ns before to 3 ns after a clock edge in 0.5 ns
       steps and holds start high through a reset (row controller_bench). A zero-delay RTL run
       shows the synchroniser's latency and sequence, not metastability itself.

The base current through the divider above the tap now changes by about 115 nA from -40 to 125 C
at tt (31 to 146 nA, ``tc`` in the CI run of def8e61), which with about 33 kOhm gives 3.8 mV of
drift against the 1 mV that the first review set. R1/R2 of 83/24 takes its slope into account, and
it is inside every TC figure above. A copy of the base current fed into the tap would remove it.


Review of the plan for the second trim
--------------------------------------

The plan for the TC trim was read against the signed-off netlists and records before any design
work, and a held-out TC run found case 19. The figures in the fix column come from the runs named
there. "CI" means the run of ``.ci/run`` on revision ae45896 described in the README, with the
trim array extracted and every other block as schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14. The error amplifier's offset is not a PTAT error. It moves VB by about 0.52 Vos at
       every temperature, and the single-temperature TC trim reads it as PTAT. With sigma Vos
       near 2.4 mV that is about 3.9 ppm/C a sigma.
     - high
     - The input pair is 80u/5u in eight fingers, the mirror 8u/8u, and the degeneration rhigh
       four times wider. Sigma Vos fell from 2.69 to 0.66 mV over 200 seeds of the offset bench
       (scratch ``signoff sim`` runs at tt), so the amplifier's share at VB is about 0.34 mV, or
       1.1 ppm/C, a sigma. The nulling resistor went to 64 kOhm and the balance branch to
       240 kOhm for the gate load behind the tap trees. core_pm is 86.1, 94.6 and 68.4 degrees
       at tt, ss_cold and ff_hot (CI).
     - ``eaoffset`` prints the offset of the amplifier alone at the taps' common mode (row
       ea_offset, 10 seeds, 2.1 mV or less). The 10-seed record is below. core_pm at every
       corner, and tc_two_trims_mismatch and vref_band_mismatch over 10 seeds at tt, ss_cold and
       ff_hot.
   * - 15. With the replica in, R1 of 83/24 no longer centres TC code 16, and the corners and 3
       sigma of mismatch need up to 32 mV at VB, past a +-25 mV range.
     - high
     - R1 is 80 units with the replica's 2.4 uA in it. The TC codes that put the zero slope at
       42 C are 15.5 at tt, 12.3 at ss and 17.5 at ff at each corner's supply, 9.6 at
       ss_fast_passives and 20.1 at ff_slow_passives (scratch ngspice sweeps of 27 to 57 C,
       schematic trim array). The step is 1.78 mV at VB and 3 sigma of mismatch is about 8 codes,
       so codes 1.7 to 28 cover every case inside 0 to 31. p runs from 0.938 to 1.066.
     - tc2 at every corner and 10 seeds at three corners, which searches the TC code, and
       tc_code_monotonic. Every locked row is run at TC code 16 in CI.
   * - 16. Centred, the core's own curvature still leaves about 9 ppm/C at tt.
     - medium
     - R1 ends in 0.45 kOhm of rsil, which gives the PTAT term a TC near ETA k / (2 q VPTAT0)
       and cancels the T ln(T) bow of VBE at T0. 24 npn13G2 devices of Nx=16, held off on Q1's
       collector, balance the collector leakage of Q2's larger array above 100 C. RT grew from
       58 to 68 units and V_TC went to 1.2041 V with the lower zero-TC VB. After both trims the
       TC is 1.77, 2.77 and 1.10 ppm/C at tt, ss_cold and ff_hot, with centred curvature of
       1.31, 1.43 and 1.18 ppm/C (CI of 186854f). The lower VB* let the core loop ring on
       the slow supply ramp at ff_hot, so the buffer now waits for about 1.9 V of VDD
       (``doc/failures.md``).
     - tc2 prints the box TC, the band, the temperature of VREF's maximum and the centred
       curvature (curvature_ppm) after both trims (rows tc_two_trims, vref_band,
       tc_two_trims_stretch). The model fits the PTAT term's TC (KPTAT), and the model bench
       prints its error over temperature (temp_err_mv).
   * - 17. V_TC taken from the model is not accurate enough, because each 1 mV at VREF costs about
       2.8 ppm/C.
     - medium
     - VB* was found from transistor runs as the 27 C value of VB at the TC code whose slope is
       zero at 42 C: 1.04254 V at tt, 1.04270 V at ss and 1.04237 V at ff for the core without
       curvature correction (scratch ngspice sweeps), which gave V_TC 1.2045 V. The corrected
       core lowers it, and the same kind of runs gave 1.2041 V. It is a constant in
       ``heron_measure.py`` and ``trim2.sp``. With the curve flat to about 1.4 ppm/C, the
       residual after both trims is mostly slope, 1.10 to 2.77 ppm/C at the three corners.
   * - 18. The budgets start from the wrong supply current. The signed-off macro draws 113.82 uA.
     - medium
     - The buffer's class-A output stage went from 40 to 36 uA, which pays for the replica's
       2.4 uA and its mirror. The detector of the level shifter is shared by all ten bits. The
       macro draws 110.14 uA at tt (CI of 186854f). In power-down a series switch opens the start-up's
       pull-up chain, and the detector's chain is eight devices of 0.3/40 um, which gives
       40.9, 21.8 and 275.8 nA at tt, ss_cold and ff_hot (CI of 186854f). The longer chain lagged a 10 us
       ramp and left the code latches unforced at 125 C, which raised the fast-ramp overshoot at
       ff_hot, so 0.2 pF from the detector's sense node to VDD lifts it with the supply. The
       error amplifier's nulling resistor is switched off in power-down so that XCC keeps its
       charge, which brings the wake to 8.20, 14.05 and 4.57 us (CI of 186854f). The replica mirror's
       gate got no pull-up, because one lost the operating point from the high wrong state. The
       nulling resistor's switch is a transmission gate, and PB has no pull-up either: with
       one, the transmission gate lost that point again at tt (CI of 365432d), a 2 um PMOS
       alone let the slow ramp at ss_cold crawl for over 20 minutes, and an 8 um PMOS alone
       stopped the trim transients (CI of 31ba769, ``doc/failures.md``).
     - Row supply_two_trims (113.82 uA or less at tt), and the powerdown bench's rows
       pd_current_tt, pd_current, pd_vref, wake_settle and wake_overshoot at every corner, with
       the planted fault pd_pullup_clamped (the pull-up's series switch held on), caught by
       pd_current_tt.
   * - 19. With the gain trim alone the TC over mismatch passes at tt but not at the slow
       corner: 10 held-out seeds at ss_cold reached 69.6 ppm/C.
     - high
     - The TC trim removes the process and mismatch slope at 27 C. After both trims the TC
       over 10 seeds is 0.85 to 4.44 ppm/C at tt, 1.32 to 4.58 at ss_cold and 0.42 to 7.61 at
       ff_hot, and the band at most 1.670 mV (CI of 186854f); over 30 seeds at tt it is 0.45
       to 6.67 ppm/C (``make mismatch`` on de8e68b). With the gain trim alone the 10 seeds at
       tt give 3.21 to 28.51 ppm/C (CI of 186854f).
     - tc_two_trims_mismatch over 10 seeds at tt, ss_cold and ff_hot, and ``make mismatch``,
       which also records the five-step TC over 10 seeds at ss and ff.

The cascode-bias source had 41 mV above saturation at ss, 125 C and 2.7 V, and TC code 31 lifts
VCAS further. The bias stack now steps 1.2 times the bias leg's emitter voltage in place of 1.5
times. The core bench prints the margin at code 31 (row cascode_bias_margin, 100 mV or more at
every corner) and ``doc/crossings.md`` gives it at the crossings, where the least is 155 mV at
ss, 125 C and 2.7 V (revision de8e68b).

Error amplifier offset over 10 seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/heron_trim.toml eaoffset --corner tt --samples 10`` on the amplifier signed
off with one trim and on the redesigned one, both on the tapped core (schematic). The offset is
V(INP) - V(INN) that holds the output at VCORE.

.. list-table::
   :header-rows: 1

   * - Seed
     - 20u/1u pair (mV)
     - 80u/5u pair (mV)
   * - 1
     - -2.56
     - -1.12
   * - 2
     - 5.43
     - 1.05
   * - 3
     - -1.92
     - -0.84
   * - 4
     - 3.70
     - 0.62
   * - 5
     - -1.86
     - -0.74
   * - 6
     - -2.11
     - -0.86
   * - 7
     - 5.24
     - 0.78
   * - 8
     - 4.45
     - 0.85
   * - 9
     - 1.96
     - 0.09
   * - 10
     - 0.27
     - -0.26
   * - sigma of the 10
     - 3.28
     - 0.82
   * - without mismatch
     - 0.51
     - -0.27

Over 200 seeds of the same bench the sigma is 2.69 mV before and 0.66 mV after. The offset without
mismatch is the same on every part and the gain trim removes it.

The base-current replica now returns that current. The core bench prints what still flows
through the divider: 0.76 nA at -40 C and 4.18 nA at 125 C at tt, against 33 and 155 nA of base
current (``signoff sim`` of the core bench at tt, schematic). The replica's return passes a series
PMOS diode (XMPK) that bounds it once VB is high, which lowered the return by 0.8% and raised these
figures from 0.44 and 3.27 nA.

Review of the drawn macro's plan
--------------------------------

The plan for drawing every block was read against the requirement, the signed-off netlists and
the array's layout script, and case 20 comes from runs of the whole-macro deck of revision
bda4207. Only case 20 has been worked on so far. The others wait for the blocks that they concern.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20. One operating point of the whole macro costs about 1,500 Newton iterations, because
       Newton fails and ngspice falls back to gmin stepping, and every TC-code step of a DC
       sweep falls back too. CI took 66 minutes.
     - high
     - Bisection on the tt deck (scratch runs, in ``doc/failures.md`` under slow DC solutions)
       found two causes. A fresh solution fails on the error amplifier's internal nodes started
       from zero, and no circuit change was found for it. A TC step fails because the PMOS tap
       trees leave a node floating while the level shifter's outputs pass through their
       iterations. NMOS halves on the tree switches cured that at tt, ss_cold and ff 125 C but
       stalled the solution at ff, 27 C and 3.6 V, so they were not kept. The benches now avoid
       fresh solutions: a gain-code table sweeps two halves from code 16, the
       operating-point check uses the sweep's first point, the TC searches of tc2 solve their
       five codes only, tc_code_monotonic has its own bench (tcsteps) whose table is four
       stretches run side by side, and the TC-code decks set itl2 to 20. CI still took 58
       minutes, so each run was then made cheaper without a change to the circuit. KLU replaces
       Sparse 1.3 in every deck but the noise bench (1.7 times faster on tc2 and trim at tt). The
       trim transients take a digital clock, whose edges the solver need not step through, and
       steps of up to 250 ns (trim at tt from 244 to 63 s). tc2 solves its TC search's five codes
       in one pipe-mode ngspice session, every DC sweep deck sets itl2 to 20, and the model
       bench runs its seven decks side by side. tc2 at tt went from 311 s to 124 s, and CI
       of 764acb5 took 23 minutes.
     - CI's time in the README. The rows are unchanged in value (tc2, dac and tcsteps at the
       three corners, ``signoff sim``; tc2, trim, trim2, tc, core, dac, model, startup and noise
       at tt with the faster runs, each against the same bench before; dnl moved by 2e-6 LSB).
   * - 21. Metal in R1 and R2 and in the tap links is not negligible, and extraction shows none.
     - high
     - Not started. It comes with the drawn core and TC trim.
     - Own rows r_link_imbalance and tap_link_imbalance, summed from the GDS.
   * - 22. Benches probe devices inside blocks by instance name, which extraction renames, and
       the extracted npn13G2 may lose selft=0.
     - high
     - Not started. The start-up's kick devices, the cascode-bias source, the amplifier's pair
       and the npn units are still probed by name in opcheck.inc, sweepcheck.inc, core.sp and
       tc.sp.
     - Every macro bench on the extracted core, and a test that the extracted npn13G2 set
       selft=0.
   * - 23. Planted circuit faults patch spice files, so a fault in a drawn block is no longer
       seen, and the top's estimated wire loads break its LVS.
     - medium
     - Not started. The wire loads are still in heron_ref.
     - Every fault caught after drawing, and LVS of the top.
   * - 24. A long route to a logic pin breaks the antenna rule.
     - medium
     - Belongs to the top assembly.
     - Own antenna row on the top cell, and the LEF's antenna areas.
   * - 25. The searched TC code sits near the bottom of its range at ss over mismatch, and no TC
       search has run at the crossings.
     - medium
     - Not started. It waits for the curvature correction, which moves the centre again.
     - TC codes at the crossings in ``doc/crossings.md`` and their spread in ``doc/mismatch.md``.
