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
     - ``mc`` with 10 seeds (row trimmed_mismatch). The 100-seed record is not built yet and is
       listed in ``signoff/pending``.
   * - With VCORE pulled to VDD the bases sit above the cascoded collectors, Q1 and Q2 saturate and
       the loop gain collapses while the bias leg still conducts.
     - high
     - The start-up senses the bias leg and kicks the bases and the cascode bias directly. The
       collector bias is two VBE above VSS, so the collectors follow the bases in the wrong state.
     - ``recover`` from VCORE held at VDD and from every node at zero (row startup_recover),
       ``startup`` and ``slowramp`` at every corner.
   * - The zero-TC base voltage ignores the temperature scaling of NF, so it is about 1.04 V and not
       1.09 V. A gain sized for 1.09 V misses the span or the TC.
     - high
     - R1/R2 is 80/24 units and the divider gain is 1.156 at code 16. The core bench (``make
       core``, schematic, tt) gives VB of 1.038 V at its turning point near 5 C.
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
     - The real-number model must carry the 1/x law.
     - Not built yet (row model_agreement, listed).
   * - With 5 uA legs the core alone gives about 46 uVrms, above the 40 uVrms stretch row.
     - medium
     - Legs of 10 uA and a buffer input gm of 20 uS or more.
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
     - The controller's self-checking bench is not built yet. The case is listed in
       ``signoff/pending`` with that bench.
