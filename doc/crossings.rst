Crossings of the specification's ranges
=======================================

The four sign-off corners pair each process with the supply, temperature and passives that stress it
most: tt, ss at 1.71 V hot and cold with wcs passives, and ff at 1.89 V cold with bcs passives. The
specification's ranges also allow combinations that no corner holds, and a block can stop working at one
of them while every corner passes. We therefore run each block's shortest bench once at five such
crossings. The run takes too long for CI, so it is a make target whose figures are recorded here.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VDD
     - VDDD
     - Temperature
   * - ff_hot_low
     - ff
     - bcs
     - 1.71 V
     - 1.08 V
     - 85 C
   * - ss_hot_bcs
     - ss
     - bcs
     - 1.71 V
     - 1.08 V
     - 85 C
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.89 V
     - 1.32 V
     - -40 C
   * - tt_hot
     - tt
     - typical
     - 1.8 V
     - 1.2 V
     - 85 C
   * - tt_cold
     - tt
     - typical
     - 1.8 V
     - 1.2 V
     - -40 C

The first is fast and hot at low supply. The next two put the passives against the transistors, each at
the supply and temperature of the corner whose process it shares. The last two are a die trimmed at 27 C
and run hot or cold.

Each bench treats the trim code as it does at a corner. The S-parameter bench searches at 27 C on the
crossing's process, passives and supply and then works at the crossing's temperature, as a shipped die
does. The trim and system benches search at the crossing's own temperature. The odd-mode bench runs at
code 78. At tt the 27 C search ends on code 79, one LSB above the nominal code 78, so the untrimmed
current that the trim bench prints at tt_hot and tt_cold is, within 0.5%, the error that a die trimmed at
27 C carries there.

The benches are:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - Bias path, replica, comparator, search
     - trim
     - iq_trimmed, trim_range, iq_untrimmed
   * - Bias start-up
     - startup
     - startup
   * - Small-signal chain
     - sparam
     - gain, gain_ripple, stability
   * - Whole circuit with its logic
     - system
     - function, idd_quiescent
   * - Odd and common modes of the cores
     - oddmode
     - oddmode_decay

Running
-------

::

    make crossings                                # into build/crossings
    make crossings CROSSINGS_OUT=/tmp/crossings   # elsewhere
    make crossings CROSSINGS_BENCHES="startup"    # some benches only

``benches/crossings.tcl`` runs ``signoff sim`` on ``benches/crossings.toml`` for every bench at every
crossing, two runs at a time, and leaves each run's output and a ``summary.txt`` with the revision in the
output folder. ``benches/crossings.toml`` includes ``signoff/pa.toml``, so the benches and rows are the
ones that CI judges, and adds the two corners with crossed passives. It is kept outside ``signoff/``
because CI runs every configuration there. The other three crossings take a sign-off corner and move its
supply and temperature with ``--at``. For example, ff_hot_low is::

    signoff sim benches/crossings.toml trim --corner ff_cold --at vdd=1.71 --at temp=85 --at vddd=1.08 --samples 0

Note that ``signoff sim`` judges every row at the crossing, including idd_quiescent and function_typical,
which the specification sets at typical alone. Their figures at a crossing are printed for information.

Results
-------

All figures are from the schematic (no block is extracted yet in these benches), one run of each bench
at each crossing. A missed row is marked "missed".

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - tt_hot
     - tt_cold
   * - iq_trimmed (trim)
     - within 5%
     - -0.42%
     - -0.37%
     - +0.54%
     - +0.03%
     - +0.14%
   * - trim_range (trim)
     - at least 1 LSB
     - 43
     - 43
     - 103
     - 75
     - 77
   * - iq_untrimmed (trim)
     - printed
     - +20.2%
     - +20.0%
     - -10.3%
     - +0.97%
     - +0.58%
   * - startup (startup)
     - at most 10 us
     - 0.91 us
     - 0.96 us
     - 0.87 us
     - 0.89 us
     - 0.90 us
   * - gain (sparam)
     - at least 18 dB
     - 18.09 dB
     - 15.80 dB, missed
     - 25.31 dB
     - 17.85 dB, missed
     - 23.70 dB
   * - gain_ripple (sparam)
     - at most 1 dB
     - 2.59 dB, missed
     - 2.66 dB, missed
     - 1.54 dB, missed
     - 2.27 dB, missed
     - 2.16 dB, missed
   * - stability (sparam)
     - above 1
     - 1.098
     - 1.099
     - 1.103
     - 1.103
     - 1.099
   * - function (system)
     - at least 18 dB
     - 19.45 dB
     - 17.28 dB, missed
     - 26.18 dB
     - 19.14 dB
     - 25.08 dB
   * - idd_quiescent (system)
     - 310 mA, at tt only
     - 258.1 mA
     - 258.0 mA
     - 254.8 mA
     - 256.0 mA
     - 256.6 mA
   * - oddmode_decay (oddmode)
     - at most 0.5
     - 0.113
     - 0.113
     - 0.108
     - 0.108
     - 0.113
   * - Code found by the search (trim)
     -
     - 43
     - 43
     - 103
     - 75
     - 77
   * - Code of the 27 C search (sparam)
     -
     - 48
     - 47
     - 107
     - 79
     - 79

The trim path works at every crossing. The search ends inside the range with the summed core current
within 0.6% of its target, and the bias starts within 1 us. Slow transistors with fast passives come out
20% above target before trim, as fast transistors do hot at low supply, because the reference current goes
as the inverse square of the resistance. A die trimmed at 27 C carries +0.97% at 85 C and +0.58% at -40 C,
inside the 1.5% allowed for drift.

The small-signal chain does not hold its rows at the crossings:

- The gain ripple is missed at all five crossings, by 0.54 to 1.66 dB. It is not a crossing effect. On the
  same circuit the S-parameter bench gives 2.25 dB of ripple at tt and 2.47 dB at ff_cold, so the
  interstage as it stands misses the row at the corners too.
- The least in-band gain is missed at ss_hot_bcs (15.80 dB, 2.20 dB short) and at tt_hot (17.85 dB,
  0.15 dB short), and the whole circuit's gain at 2.45 GHz is missed at ss_hot_bcs (17.28 dB). At tt_hot
  a die trimmed at 27 C loses 2.5 dB against the same die at 27 C (20.40 dB). At ss_hot_bcs the slow
  devices meet the fast MIM, which tunes the tanks high, but we have not split the loss between the two.
- ff_hot_low holds its least gain by 0.09 dB only.

These are listed for the corner work and are not mended here.

Every odd and common mode decays at every crossing. The least damped is the mode in which cores 1 and 2
swing against cores 3 and 4, near 2.5 GHz, which keeps 0.11 of its swing after ten cycles, as at the
corners.

Runs
----

The figures come from revision 594d07a with the working copy's changes to ``ip/pa_coils.spice`` (the
interstage retuned to 2 nH primaries), ``ip/pa_driver.spice`` and ``ip/pa_top.spice``, which the committed
revision needs for its replica's new ports. They were made with::

    make crossings CROSSINGS_OUT=/tmp/runs/odd/final2_crossings

and the two reference runs with::

    signoff sim signoff/pa.toml sparam --corner tt --samples 0
    signoff sim signoff/pa.toml sparam --corner ff_cold --samples 0

The 25 runs took 20 minutes of wall time, two at a time. The S-parameter bench printed 93 to 111 CPU
seconds a run. The odd-mode bench took 94 to 103 CPU seconds a run at the four corners on the same circuit.
