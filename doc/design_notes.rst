Design notes
============

Each note below is a failure met while building the first circuit: what failed, why, and what we changed.
Figures are from the schematic at tt unless a note says otherwise.

Wide devices lose their drain power in the kit's per-instance resistance
------------------------------------------------------------------------

The first core used one 4800 um input device a side and reached less than half its expected output power.
The kit's hv MOS model adds a gate and bulk resistance of fixed value to every instance, whatever its
width, so a single wide device loses much of its 2.45 GHz drain current in that resistance. Every RF device
is now a row of unit cells (core input 96 um with 8 fingers, cascode 144 um with 12 fingers, driver input
50 um with 5 fingers), repeated as separate instances. The bias diodes and the replica use the same cells,
so they still track the core.

Core 1 dB point too low at the first size
-----------------------------------------

With 25 cells a side the core compressed at 18.7 dBm into its 16 ohm load, far below the 24 dBm that the
four cores together must deliver with margin for the combiner's 1.1 dB. The cell count was doubled to 50 a
side, which put the core's own 1 dB point at 23.2 dBm. The replica was rebuilt from 8 of the same cells,
so its ratio to the core stayed near 1:12.5.

Driver gain against its 1 dB point
----------------------------------

A driver large enough for a 21 dBm 1 dB point into the interstage presents about 3 pF of differential input
capacitance, which the input balun must resonate, and the gain of the chain drops as the driver grows.
We settled on 3500 um a side with a 4000 um cascode at 35 mA idle: 12.9 dB of gain and a 21.0 dBm 1 dB
point into 20 ohm. At ss_hot the driver still compresses below 15 dBm, and its drain swing leaves less than
0.6 V across the input device (pending for the corner work).

Coil dot convention in the first block benches
----------------------------------------------

The first interstage and balun benches gave a gain several dB below the hand estimate. The coupling
statements had one winding's dot reversed, so the secondaries' halves subtracted. The coupling factors in
``ip/pa_coils.spice`` now come from one geometry with the signs written out, and the minimum insertion loss
and the least eigenvalue of the coupling matrix are tested in ``tests/test_psct.py``.

Coupling factors given as parameters
------------------------------------

A coupling line written as ``K1 L1 L2 bal_khs`` stops ngspice with ``unknown parameter``. A mutual
inductance takes a parameter only in braces, so every coupling is written ``{name}``.

Bias temperature compensation overshoots with an rsil-rich resistor
-------------------------------------------------------------------

The constant-gm reference with its resistor all in rsil overcompensated. Its devices sit near moderate
inversion, where the current follows the mobility only in part, so the resistor's positive coefficient
outweighs the mobility's fall. About half of the resistance is now rsil and half rppd, which holds the unit
current within 2% from -40 to 85 C at tt.

Level shifters at power-up
--------------------------

With VDD ramping and VDDD still at 0, the cross-coupled level shifters came up in either state, so the code
could rest at full scale with the replica on. A detector pulls every shifter to its low state while VDDD is
absent, and small MIM capacitors steer each latch to its low state during the ramp before the detector is
out of subthreshold. Bench ``startup`` holds VDDD at 0 and checks that the code reads 0.

Comparator latch memory
-----------------------

The first comparator's NAND set-reset latch loaded the two StrongARM outputs unequally, depending on its
state, and so favoured the previous decision by a few millivolts. Equal inverters now buffer both latch
nodes before a NOR set-reset latch. The comparator's offset is still about 2.8 mV (one sigma, from Pelgrom
coefficients), against a budget near 0.7 mV (pending for the mismatch work).

Gate-switched DAC settles too slowly for the search
---------------------------------------------------

The first whole-circuit trim ended at code 248, with the summed core current 83% above its target. The core
DAC switched each binary branch's gate between the shared mirror gate and VDD. Turning the large branches
on pulled up to 16 pF of gate charge from the shared node, which recovers through the 100 uA reference
diode with a time constant near 60 ns, so a code step needed 200 to 300 ns to settle to 0.1%. The search
strobes about 110 ns after a bit changes and so decided on unsettled currents.

The trim logic's output is zero at the operating point
------------------------------------------------------

ngspice computes the operating point before the logic's first evaluation, so every code bit starts at 0 and
steps to the reset code when the transient begins. The untrimmed current is therefore measured only after
the reset code has settled, and never at time zero.

A dead logic simulation is only a warning
-----------------------------------------

When the Icarus image for ``d_cosim`` is missing, ngspice prints a warning and runs on with the logic's
outputs at 0, which looks like a die that trims to code 0. The trim and system benches now measure the time
at which done rises, so a run in which the logic never ran has no figure and fails.

Control-language traps
----------------------

In the ngspice control language ``>`` inside ``let`` or ``if`` is an output redirection, so comparisons use
``gt`` and ``lt``. A ``meas ... at=`` exactly at the stop time fails, so point measures sit 5 ns before it.

Current-steering DAC
--------------------

Every branch gate of the core DAC now stays on the shared mirror gate, and each branch drain is steered by
a PMOS pair either into VG or into a dump of four bias-diode cells that tracks VG. Three steps were needed.
NMOS steering switches could not carry 1.28 mA with their sources near 0.84 V, so the switches are PMOS.
With their bulk tied to the source they ran in triode and the drains followed VG, which kicked the mirror
gate through the gate-drain capacitance, so the bulk is at VDD and the fixed branch has an always-on switch.
A plain inverter drive left both switches off for a moment on a falling bit, so the drive is skewed to make
before break. Bench ``core_dac_step`` gives 12 to 16 ns to 0.1% for the 0 to 128 and 128 to 64 steps at
every corner, and 49.7 mA at code 78 at tt (schematic). The whole-circuit trim has not been rerun with it.

Command benches lost ``$ROOT`` in included files
------------------------------------------------

The power and S-parameter benches gave no figure at any corner in the first whole run. Their script wrote
the project's path over ``$ROOT`` in the bench file, but the trim deck that it includes,
``benches/die_search.spice``, kept ``$ROOT`` as it stood, so ``d_cosim`` found no logic image and the 27 C
search never finished. The S-parameter bench then ran until its 30-minute time-out, which was most of the
run's wall time. ``benches/deck.tcl`` now writes every project file that a bench includes inline, with
``$ROOT`` put in and relative paths taken from the including file, as ngspice takes them. In the whole
run that followed, the S-parameter bench gave its figures at every corner, and the power bench printed
its figures at every corner but stopped on its settling check at tt, ss_hot and ss_cold (schematic).

A B source's pwl() takes only literal points
--------------------------------------------

The stepped drive was written as ``pwl(time, ...)`` of parameter expressions inside a B source, which
ngspice refuses ("only *literal* points are supported"). The envelope is now an independent PWL source,
whose points may be expressions, and the B source multiplies it with the carrier.

Drive levels that miss the 1 dB point
-------------------------------------

With fixed levels of 2, 4 and 6 dBm the power bench at tt (``signoff sim``, schematic) found the 1 dB point below its first large level,
and moving the three levels by their whole 4 dB span sent them back and forth: 2 dBm compressed by just
over 1 dB when it followed the small-signal level and by 0.99 dB when it followed 0 dBm. The bench now
starts at 0, 2 and 4 dBm and moves the levels one 2 dB step at a time, at most three times, so the old
run's middle level stays inside the new one, and a move that undoes the one before ends the search. A
1 dB point that is still not bracketed fails the bench.

Repeated unit cells cost most of the CPU time
---------------------------------------------

The cores and the driver were about 1,000 repeated instances of their unit cells, and the system deck took
8 CPU-minutes and one power run about 20. The kit's ``sg13_hv_nmos`` and ``sg13_hv_pmos`` pass ``m`` to
the model's multiplier, which scales every current, charge and parasitic resistance as the repeated cells
do, so each array is now one instance of the unit cell with ``m``. The system deck at tt still settles on
code 79 with 200.0 mA in the cores, 256.0 mA from the supply and 20.29 dB of gain, as in the last whole
run before the change (code 79, 200.0 mA, 256 mA, 20.3 dB), and takes 2.1 CPU-minutes. One four-level
power run takes 2.7 (``signoff sim``, tt, schematic). Our own subcircuits are still repeated, never given
``m``.

Power levels that have not settled
----------------------------------

At ss_hot the power bench (``signoff sim``, schematic) stops because the output and supply current of the first large level differ by
0.55% between the first and last ten measured cycles, against 0.5% allowed. The supply's bond wire
(0.5 nH) rings with the 296 pF of on-die decoupling near 0.4 GHz at a Q near 60, and each drive step
excites it, so the mean current per cycle still moves through the measured window. The fix is a damped
decoupling bank, a series rppd with a larger MIM array, and it is not built yet (``signoff/pending``).

Sparse's pivot order at ss_cold
-------------------------------

At ss_cold every whole-circuit deck ran about eight times slower than at tt: 10 CPU-minutes for the trim
search against 1.4. A 5 ns slice of the power deck (schematic, run by hand from the bench's own deck) took the same 1,259 time points and nearly the same
Newton iterations at both corners, but Sparse 1.3 pivoted on the cold operating point with 43,910 fill-ins
against 4,012 at tt, and factoring took 84 s against 1.6 s. KLU orders the matrix from its structure
alone, with 7,280 fill-ins at every corner, so ``klu`` is now among the sign-off options. The two solvers'
waveforms agree within 1e-7 of their swing, the trim search at ss_cold takes 1.25 CPU-minutes with the
same figures, and KLU costs about 20% more at tt.
