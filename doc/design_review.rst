Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan and hunted for failing cases: ordinary operation, limits and mode changes, and the budgets. Each case
below was worked by hand from the kit's models. The table keeps each case with its fix and the test or run
that now covers it. A case whose covering part is not built yet says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A class-A driver idling at 45 mA saturates near 29 to 40 mW, while the four cores' gates take about
       44 mW at the chain's 1 dB point, so the chain compresses near 23.6 dBm. A class-A driver big enough
       for the job pushes the quiescent current to 311 mA.
     - serious
     - Class-AB cascode driver idling at 35 mA, biased from a DAC on the same trim code, sized for its own
       1 dB point of at least 20 dBm.
     - Bench ``power`` at every corner; block bench ``driver_block``, which prints the driver's own 1 dB
       point.
   * - 2
     - The cores mirror a constant-gm current, which goes as 1/(beta R^2) and spreads from 0.57 (ss, cold)
       to 1.14 (ss, hot) of target. A 7-bit DAC from 0.55 to 1.55 runs out at ss_cold, where the search
       rails at full scale and leaves the current 11% low.
     - serious
     - Temperature-compensated reference with an rsil-rich resistor, and an 8-bit DAC from 0.6 to 1.9 times
       nominal, whose span must cover the measured spread with 5% to spare at each end.
     - Rows ``trim_range``, ``iq_trimmed`` and ``iq_untrimmed`` of bench ``trim`` at every corner. The
       crossings run outside CI are not run yet (pending).
   * - 3
     - Production searches once at 27 C, but benches that search again at each corner never simulate a die
       trimmed at 27 C and running hot (current about 1.3 times target) or cold (about 0.67 times, gain down
       about 1.7 dB).
     - serious
     - The power and S-parameter benches search at 27 C on their corner's process, passives and supply,
       then run at the corner's temperature with that code, as a shipped die does.
     - Benches ``power`` and ``sparam``, which print ``code_27c`` and ``iq_27c_code_error_pct``.
   * - 4
     - Two primaries on one secondary half at k = 0.8 need their mutual coupling above 2k^2 - 1 = 0.28 or the
       inductance matrix is not positive definite. Near that bound the core load moves from 15.8 to 21 ohm,
       outside the 12 to 15 ohm the first budget assumed.
     - serious
     - Every coupling comes from one stated geometry (``ip/pa_coils.spice``); the measurement tests the
       least eigenvalue of the coupling matrix; the budget is worked at the computed load.
     - ``tests/test_psct.py`` (least eigenvalue, minimum insertion loss, the project's own combiner);
       bench ``combiner`` (load per core and combiner efficiency).
   * - 5
     - With the IREF pin open or the tester source off, the comparator reads high on every bit, the code ends
       at 0 and done rises as for a good die. A comparator stuck low ends at full scale, above the supply
       limit.
     - serious
     - The trim logic raises fail for a result at either end of the range; the tester checks the IREF pin
       before the search and rejects a die with fail.
     - ``tests/logic/pa_trim_tb.sv`` cases ``stuck high``, ``stuck low``, ``gain 0.45`` and ``gain 1.80``
       (rows ``logic_bench``). A transistor-level trim run with IREF open is not built yet (pending).
   * - 6
     - Input and interstage tanks at a loaded Q of 3, all tuned by MIM that moves 10% at the ss and ff
       corners, give 1.05 to 1.22 dB of ripple from 2.4 to 2.48 GHz.
     - moderate
     - Loaded Q of 2.25 or less, or a stated MIM share that holds the detuning under 3%.
     - Row ``gain_ripple`` of bench ``sparam`` at every corner.
   * - 7
     - Core gates biased through rppd and 18 pF coupling capacitors settle in 18 to 59 RF cycles, so 15
       settling cycles leave a 17% current shift inside the measured window.
     - moderate
     - The core gates take VG through the centre tap of their interstage secondary, never through a
       resistor. The power bench fails when the first and last ten measured cycles of a level differ by more
       than 0.5%.
     - Bench ``power`` (figure ``settling_pct``; ``meas/power.tcl`` stops the bench above 0.5%).
   * - 8
     - With VDDD absent and VDD up, a cross-coupled level shifter keeps its power-up state, so the code can
       rest at full scale (up to 487 mA of core current at the fast, hot crossing) with the replica on.
     - moderate
     - Level shifters rest at code 0 and SENSE_EN low without VDDD; the datasheet gives the power-up order.
     - Bench ``startup``, case with VDDD held at 0.
   * - 9
     - The CPU budget left out the planted faults, which rerun their rows at every corner, and a system deck
       whose search runs at the RF time step would take 4.7 million steps.
     - moderate
     - The budget counts the faults and aims them at the shortest bench that they move; the system deck
       runs its search with the RF off on a 100 MHz trim clock; each command bench records its CPU time.
     - CPU and wall times in the README.
   * - 10
     - Cores 1 and 2 moving in antiphase cancel their flux in S1, so the 50 ohm load no longer damps them;
       with P1-P2 coupling near 0.3 that mode resonates near 3.5 GHz. It couples to neither RF port, so mu
       cannot see it, and identical cores never excite it in a transient.
     - serious
     - A bench at every corner kicks paired cores in antiphase, and one core in common mode, at gates and
       drains, and requires the ringing to decay.
     - Not built yet (pending).
