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
code 78. At tt the 27 C search ends on code 80, two LSB above the nominal code 78, so the untrimmed
current that the trim bench prints at tt_hot and tt_cold is, within 1%, the error that a die trimmed at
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
   * - Large-signal chain
     - power
     - p1db, pae_p1db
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

All figures come from the drawn core's merged extraction in all four core positions, with the other blocks
as schematics, one run of each bench at each crossing. The trim figures come from revision aa57ed9, with
10 pF on IREF, and the start-up and odd-mode figures from revision 94e1203. The S-parameter and system figures come from revision ae0c809, which adds the straps and
leads of the drawn core as wire estimates in pa_top and retunes the interstage for them. The straps do not
move the bias path. A missed row is marked "missed".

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
     - +0.16%
     - +0.24%
     - +0.52%
     - +0.51%
     - +0.62%
   * - trim_range (trim)
     - at least 1 LSB
     - 44
     - 44
     - 103
     - 76
     - 78
   * - iq_untrimmed (trim)
     - printed
     - +20.5%
     - +21.4%
     - -10.3%
     - +1.5%
     - +0.62%
   * - startup (startup)
     - at most 10 us
     - 0.91 us
     - 0.96 us
     - 0.87 us
     - 0.89 us
     - 0.90 us
   * - gain (sparam)
     - at least 18 dB
     - 18.82 dB
     - 17.17 dB, missed
     - 23.81 dB
     - 19.17 dB
     - 24.34 dB
   * - gain_ripple (sparam)
     - at most 1 dB
     - 1.21 dB, missed
     - 1.88 dB, missed
     - 1.27 dB, missed
     - 0.79 dB
     - 0.26 dB
   * - stability (sparam)
     - above 1
     - 1.028
     - 1.028
     - 1.044
     - 1.037
     - 1.035
   * - function (system)
     - at least 18 dB
     - 19.40 dB
     - 18.23 dB
     - 24.20 dB
     - 19.62 dB
     - 24.44 dB
   * - oddmode_decay (oddmode)
     - at most 0.5
     - 0.049
     - 0.049
     - 0.035
     - 0.040
     - 0.043
   * - Code of the 27 C search (sparam)
     -
     - 48
     - 47
     - 107
     - 79
     - 79

The trim path works at every crossing. The search ends inside the range with the summed core current
within 0.7% of its target, and the bias starts within 1 us. Fast transistors hot at low supply come out
20% above target before trim, and slow transistors with fast passives 21% above.

The small-signal chain misses its band at the three crossings that put the passives against the
transistors or the supply against the temperature. Each gate tank holds a MIM share so that it stays tuned
with drive, and the driver's tank is narrow, so the 10% that the MIM moves with the passives moves the
response by 2 to 3% while the transistors' own capacitance does not follow. At ss_hot_bcs slow hot
transistors, which give the least gain, meet fast passives that tune the tanks high, and the least in-band
gain falls to 17.17 dB. These three are listed in ``signoff/pending``. The small-signal figures did not
move when the combiner's centre taps gained their second-harmonic traps (bench sparam at ss_hot and
ff_cold agree to 0.003 dB). A retune that held every crossing (least gain 19.08 dB, ripple at most
0.76 dB, and a 1 dB point of at least 25.34 dBm at each crossing, revision 28c4e6e) cost the input match
and the model's agreement at ff_cold, so it was taken back; the design notes record it with the other two
attempts. The power bench joined the crossings after these runs, so the table has no power row yet.

Every odd and common mode decays at every crossing. The odd-mode figures in the table were read with gear
at 5 ps, which damped the rings. With trapezoidal integration at 4 ps (91bf125, ``signoff sim`` of bench
oddmode) the fast crossings leave 0.358 (ff_hot_low) and 0.147 (ff_cold_wcs) after ten cycles, against
0.5.

Runs
----

The start-up and odd-mode figures were made with::

    make crossings CROSSINGS_OUT=/tmp/crossings

on revision 94e1203, the trim figures with::

    make crossings CROSSINGS_OUT=/tmp/cross_trim CROSSINGS_BENCHES=trim

on revision aa57ed9 (five runs in about 7 minutes, two at a time), and the S-parameter and system figures
with::

    make crossings CROSSINGS_OUT=/tmp/crossings2 CROSSINGS_BENCHES="sparam system"

on revision ae0c809, each into a run folder outside the tree (its path shortened here). The first took 35
minutes of wall time for 25 runs, two at a time, and the second about 25 minutes for 10 runs while CI ran
beside it. An S-parameter run takes 125 to 155 CPU seconds, most of it the 27 C trim search.
