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

