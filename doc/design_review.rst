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
     - Rows ``trim_range``, ``iq_trimmed`` and ``iq_untrimmed`` of bench ``trim`` at every corner;
       ``make crossings`` (``doc/crossings.rst``).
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
       (rows ``logic_bench``); bench ``trim_iref_open`` at tt and ss_cold (row ``trim_iref_open_fail``).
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
     - A bench at every corner kicks paired cores in antiphase, the combiner's two halves against each
       other, and one core in common mode, at gates and drains, and requires the ringing to decay. The
       halves' mode rang near 2.4 GHz with 0.38 left after ten cycles on the extracted core, so 200 ohm
       joins the like drains of the mirrored cores 1 and 4, and 2 and 3.
     - Row ``oddmode_decay`` of bench ``oddmode`` at every corner, on the extracted core.
   * - 11
     - Magic extracts one device per gate finger, about 3,300 a core, so power runs on four extracted cores
       would take about 175 CPU-minutes each.
     - serious
     - Sign-off on the project's own extraction: Magic's netlist with the fingers and cells whose every
       terminal is shared merged into m on the kit's device, keeping all of Magic's capacitance; edge
       fingers join their device with its junction areas and perimeters averaged, their totals kept.
     - ``layout/merge.tcl`` with ``tests/test_merge.tcl``; CPU per bench in the README.
   * - 12
     - A capacitance-only extraction shows no strap resistance, source-return inductance or cascode-gate
       return, which against 0.4 dB of gain margin at ss_hot decides the gain row.
     - serious
     - Plus and minus cells interleaved so the differential current closes within each pair, the cascode's
       MIMs inside the array, and the straps' and leads' R and L stated as wire estimates in pa_top.
     - The straps' and leads' R and L from the drawn geometry stand in pa_top; rows ``gain``, ``p1db``,
       ``stability`` and ``oddmode_decay`` see them at every corner.
   * - 13
     - The replica's gate is core 1's VG but its sources sit on die VSS elsewhere; each millivolt between
       the meshes moves the trimmed sum by about 0.8%.
     - serious
     - The replica is eight cells, two on each core's VG. The drawn core has one VSS port, on its source
       band, so each pair returns there through 0.75 ohm of TopMetal1, matched to the 14 mohm of source
       trunks that pa_top states for each core.
     - Rows ``iq_trimmed`` and ``iq_trimmed_mismatch`` with the trunks and returns in pa_top.
   * - 14
     - Extracted RF devices carry up to 20% more gate capacitance and less gate resistance, and the
       interstage is tuned by the gate capacitance, so corners closed on the schematic would reopen.
     - serious
     - One unit cell was drawn and extracted first (4.5% more gate capacitance, half the gate resistance);
       the core and driver are written as their drawn fingers, and the tanks were tuned on the merged
       extraction of the drawn core.
     - Rows ``gain``, ``gain_ripple`` and ``stability`` on the extracted core at every corner.
   * - 15
     - The power bench's supply, 0.5 nH into about 300 pF, rings near 0.4 GHz at a Q near 60, and the
       bench fails its settling check at every level.
     - serious
     - A damped bank, twelve 75 pF MIM units each behind 12 ohm, to a Q near 2; the cascode gates' own
       decoupling resistors lowered so they follow a supply step. The bench prints the ring's decay.
     - Bench ``power`` (``supply_step_mv``, ``supply_ring_decay``, ``settling_pct``) at every corner.
   * - 16
     - Fixed drive levels put a 26 dBm 1 dB point above the top level at 20 dB of gain.
     - moderate
     - The levels start at 3, 5 and 7 dBm, which bracket the 1 dB point at every corner, and move one
       2 dB step at a time, at most three times, if they do not. The model runs on the chain's own levels.
     - Bench ``power`` (``level_runs``); ``tests/test_power.tcl``.
   * - 17
     - The model's core block at code 78 differs from the chain's die at ff_cold (code near 38).
     - moderate
     - The model's block runs use the chain's 27 C code.
     - Row ``model_p1db`` at every corner (bench ``power``, which prints ``code_27c``).
   * - 18
     - The datasheet gave VDD before VDDD, against the trim procedure.
     - moderate
     - VDDD with or before VDD, and what happens when VDD comes first, in the procedure and datasheet.
     - Bench ``startup`` case with VDDD at 0; ``doc/datasheet.rst`` (power-up order, production test).
   * - 19
     - Measured: at ss_cold the search railed at code 255 with the cores 60.7% over target, because the
       replica's gate, behind a 4 um transmission gate, was still 67 mV low 500 ns after enable.
     - serious
     - The replica's gates stay on VG and its cascode gate is switched.
     - Rows ``iq_trimmed`` and ``trim_range`` at ss_cold.
   * - 20
     - Measured: at ss_hot the search kept an MSB it should have dropped (+5.6%), the same slow gate at the
       first strobe, and the step after the MSB was still 3 LSB from its end 30 ns later.
     - serious
     - As case 19, and a five-cycle step after the MSB.
     - Rows ``iq_trimmed`` and ``trim_range`` at ss_hot; bench ``trim`` prints ``vg_drift_mv``.
   * - 21
     - Measured: a search that ends inside the range on wrong decisions raised no fail.
     - serious
     - The search ends with a bracket check: low at the code, high at the code plus one.
     - ``tests/logic/pa_trim_tb.sv`` cases with a late, a stuck and an inverted comparator (row
       ``logic_bench``); rows ``trim_no_fail`` and ``trim_no_fail_mismatch``.
   * - 22
     - Measured: the gain after the die's own trim was 18.4 dB at ss_hot, 0.4 dB over the row, with the
       die over-biased.
     - serious
     - More gain in the interstage (2 nH primaries) and gate tanks held tuned by MIM; the margin is spent
       partly on a damping resistor for the band.
     - Rows ``gain`` and ``function`` at ss_hot on the extracted core.
   * - 23
     - Measured: the power and S-parameter benches printed nothing, and the S-parameter run hung until its
       30-minute time-out, because included files kept ``$ROOT``.
     - serious
     - Included project files are written inline with ``$ROOT`` put in; a bench that prints nothing fails.
     - Benches ``power`` and ``sparam`` at every corner.

Beyond the specification
------------------------

The plan's section on work beyond the specification (the drawn driver, the band at every crossing, device
stress, the power-down mode, the output detector and the class-E variant) had the same review once the
specification stood. The cases below came from it, and the last one from CI on a slower machine of the same
kind. Parts not built yet are named as the part that will cover the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - A turn-on row judged on a microsecond of 2.45 GHz carrier needs 2,450 carrier cycles, 55 to 71
       CPU-minutes a corner at 1.35 to 1.73 CPU-seconds a cycle, so each run alone exceeds CI's time. A
       detector settling row on the whole chain costs as much.
     - serious
     - The enable bench runs the bias transient with the carrier off at a coarse step and turns the carrier
       on for 15 + 25 cycles ending at 1.0 us, and again at 3 us for the settled figure. Detector settling
       is judged on a block bench driven through the combiner's output impedance.
     - The power-down mode and the output detector, not built yet: their enable and detector benches, with
       their CPU time in the README.
   * - 25
     - The class-E figures assumed an RF-choke class-E, which at 9 ohm a side needs about 1.33 pF a switch,
       while the drawn class-AB core puts 3.48 pF on each drain, so that class-E works only up to about 0.9
       GHz. Run as a finite-feed class-E, its second harmonic sees the primary's even-mode inductance against
       the drain capacitance (near -j137 ohm at 2f0 where about -j9.3 ohm is wanted), and a peak factor near
       3.9 puts the cascode over 3.0 V. The ideal output at 0.95 V is 25.4 dBm, and 2 ohm of switch
       resistance loses about 1.1 dB of it.
     - serious
     - The variant gets its own switch core sized to its network's shunt capacitance, or a finite-feed
       network derived from its equations. An AC run shows the 2f0 impedance, and VDDE's range follows from
       the network's peak factor against the stress bounds before any row is set.
     - The class-E variant, not built yet: its power, PAE and stress rows at every corner.
   * - 26
     - Class-E output power goes as VDDE squared, so 0.3 to 1.05 V gives at most 10.9 dB of range, and
       drive feedthrough narrows it further. A 12 dB range row could never pass.
     - serious
     - The power sweep runs from 0.2 V (14.4 dB ideal) to VDDE's upper limit. The 12 dB bound stays.
     - The class-E variant, not built yet: its power-control row.
   * - 27
     - The detector row asked for 28 dBm at every corner, but 10 dBm of drive gives about 26 dBm at
       ss_hot, so the top of the range could not be reached there.
     - moderate
     - The detector is judged from 12 dBm up to the lower of 28 dBm and the corner's own output at 10 dBm
       of drive, which the bench prints.
     - The output detector, not built yet: its accuracy row at every corner.
   * - 28
     - The stress bench bound only Vds, Vgs and Vgd at 3.0 V, while the same model card gives 1.6 V for
       VDB and VSB, which every cascode drain on 1.8 V exceeds at rest. The claim that every device stays
       inside the card's limits was therefore false.
     - moderate
     - The junction voltages are printed against the card's 1.6 V (its VGB_MAX is 3.0 V) and not bound,
       because no other source for them is on this machine. The datasheet says so. Vds, Vgs and Vgd stay
       bound at 3.0 V.
     - Rows ``stress_*`` of bench ``stress`` at every corner and ``vswr_*`` of bench ``stress_vswr`` at
       ff_cold, with the junction rows printed; the datasheet's absolute maximum ratings.
   * - 29
     - Measured: CI on a clean clone, on an 8-core machine whose ngspice runs took about 2.9 times the
       CPU time of the machine that last ran it, took 57 minutes and failed. The power bench at ff_cold and
       the model bench at ss_cold had not finished within their 20-minute time-outs. At that speed on 2
       cores the suite would take about three hours, against CI's limit of 120 minutes.
     - serious
     - The RF decks' steps, the model's block runs and the odd-mode kicks are cut by measured accuracy,
       every command bench's time-out holds at least three times its run on the slower machine, each
       device's edge fingers join it in the merged extraction, and the power bench now also checks the
       model. The suite still takes about three times the CPU that a 2-core machine of the slower speed
       can give, because 51 trim searches are its floor and their codes move with any looser tolerance,
       so the cost stands unmet in ``signoff/pending`` (row ci_cost).
     - CI's wall time and each bench's CPU time in the README (whole run of aa57ed9); the notes on the
       trim decisions at the comparator's threshold and on the cost of CI in the design notes.
   * - 30
     - 10 pF on IREF met the comparator's kickback at one input only, and the search ended up to 7.6% low.
     - serious
     - Both inputs read Kelvin taps of 1 kohm into 2 pF.
     - Bench ``trim`` with 10 pF at every corner and sample; ``make iref-pin``.
