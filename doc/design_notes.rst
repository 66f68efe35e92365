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
point into 20 ohm. At ss_hot the driver still compressed below 15 dBm, and its drain swing left less than
0.6 V across the input device. The chain's own compression turned out to sit in the gate tanks, not in the
driver's size (see the note on gate tanks below).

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

At ss_hot the power bench stopped because the output and supply current of the first large level differed
by 0.55% between the first and last ten measured cycles, against 0.5% allowed. The supply's bond wire
(0.5 nH) rang with the 296 pF of on-die decoupling near 0.4 GHz at a Q near 60, and each drive step
excited it. Half of that bank is now twelve 75 pF units, each behind 12 ohm of rppd, which damps the ring
to a Q near 2. With that alone the output still crept by 1.3% over 20 cycles, because both cascode gates
were decoupled behind an rppd (130 ohm with 21.6 pF in the core, 520 ohm with 2.4 pF in the driver) and
recovered from the supply's step with a time constant near 9 ns. They are now 5 and 10 ohm. The power
bench prints the supply step and what is left of it when the measurement starts: at ss_hot 88 mV and
0.02 of it, and the worst level's settling is 0.30% (schematic with the extracted core, ``signoff sim``).

Sparse's pivot order at ss_cold
-------------------------------

At ss_cold every whole-circuit deck ran about eight times slower than at tt: 10 CPU-minutes for the trim
search against 1.4. A 5 ns slice of the power deck (schematic, run by hand from the bench's own deck) took the same 1,259 time points and nearly the same
Newton iterations at both corners, but Sparse 1.3 pivoted on the cold operating point with 43,910 fill-ins
against 4,012 at tt, and factoring took 84 s against 1.6 s. KLU orders the matrix from its structure
alone, with 7,280 fill-ins at every corner, so ``klu`` is now among the sign-off options. The two solvers'
waveforms agree within 1e-7 of their swing, the trim search at ss_cold takes 1.25 CPU-minutes with the
same figures, and KLU costs about 20% more at tt.

Gate tanks that detune with drive
---------------------------------

The first power run at tt put the 1 dB point near 21.6 dBm, and at ss_hot 19.5 dBm. The power bench now
prints each stage's gain at the chain's own levels, and the balun's gain into the driver's gates fell by
1.1 dB at 4 dBm in. The balun's secondary was tuned by the driver's gates alone, whose capacitance nearly
doubles as a gate swings from 0.5 to 1.0 V, so the tank detuned with drive. A fixed 1.94 pF MIM across the
driver's gates now holds about half of the tank's capacitance, and the balun's compression at the 1 dB
point is below 0.3 dB. The driver then compressed first (0.94 dB at 0 dBm in at ss_hot, 1 dB point 22.7
dBm), at only 0.55 V a side on its drains. A probe of its load showed the cause in the interstage: the
core gates' capacitance grows with drive too and took the driver's tank with it. 1.5 pF of MIM across each
core's gates cured it, and the driver now expands by 0.4 dB before the cores compress. At ss_hot the 1 dB
point was 25.5 dBm with 27.7% PAE (``signoff sim power``, extracted core in all four positions, before
the straps and leads below).

Three changes tried on the way made things worse and were taken back: 50 mA of driver idle current in
place of 35 mA (1 dB point 21.8 dBm at ss_hot, the driver lost its class-AB expansion), the driver's cascode
gate at 0.82 of VDD (21.0 dBm, the input device ran out of drain voltage) and 400 ohm across each core's
gates to widen the band (22.8 dBm, the driver had to feed them). A 0.6 pF shunt capacitor at RFOUT lowered
the cores' load only from 19.4 to 18.0 ohm once the primaries were retuned, and left mu at 1.006, so it
was dropped too.

Gain and band on the drawn core
-------------------------------

The core and driver were rewritten as their drawn fingers, one kit device a finger with the drawn junction
areas. Each finger then carries its own gate resistance, and the unit cell extracted from layout showed
4.5% more gate capacitance and less than half the gate resistance of the schematic cell. With the higher Q
the chain's response moved to 2.30 GHz with 2.1 dB of ripple (bench sparam at tt at a fixed code, schematic
core in finger form). The tanks were retuned against the merged
extraction of the drawn core, and the interstage primaries grew from 1.25 to 2 nH, which doubles the
driver's load and gains about 2 dB. The driver's tank then spanned too narrow a band for the MIM's 10% at
the ss and ff corners (1.33 dB of ripple at ss_cold), so a resistor across the driver's drains lowers its
Q, 400 ohm once the gate straps below were in place.

The mode of the combiner's halves
---------------------------------

The odd-mode bench kicks cores 1 and 2 against cores 3 and 4, a mode in which S1 and S2 cancel in series
so the load does not see it. On the extracted core it rang near 2.4 GHz and kept 0.38 of its amplitude ten
cycles after the kick at ff_cold, against the row's 0.5. Cores 1 and 4, and 2 and 3, sit in mirrored
places and swing alike in the wanted mode, so 200 ohm between their like drains carries no current there
(the combiner's figures did not move) and leaves 0.04 of the ring at ff_cold.

Replica gate switch at the slow corners
---------------------------------------

The search railed at code 255 at ss_cold (+60.7%, fail raised) and kept a wrong MSB at ss_hot (+5.6%). A
4 um transmission gate in series with the replica's gates passed 0.9 V from 1.71 V with both devices near
threshold when cold, so the gates were still 67 mV low 500 ns after enable. The replica's gates now stay
on VG, and an inverter pair switches its cascode gate between VDD and VSS. VG moves 23 to 28 mV at enable
and is flat within 0.04 mV by the first strobe 70 ns later. At ss_hot the step after the MSB was still 3
LSB from its final value 30 ns after the two largest DAC branches changed hands, so that step now takes 5
clock cycles. All these figures come from bench trim (``signoff sim``, schematic core).

A wrong search raised no fail
-----------------------------

A search that ended inside the range on wrong decisions raised no fail. The search now ends with two more
strobes, which must read low at the final code and high at the code plus one. The logic bench has a
comparator that answers one strobe late, one stuck after the MSB and one inverted on its last bits, and each
must end with fail. With the check taken out the bench counts 20 failures (``make logic``, Icarus).

Mismatch that m does not average
--------------------------------

With the replica on core 1 alone, 20 samples at tt spread from -5.47% to +5.14% after trim. The kit applies
its 3 nm length mismatch once per instance and does not divide it by the square root of m, which moves one
instance's current by about 2.5% at 0.45 um. Every core side and bias diode is one instance with m, so each
kept that whole error. The replica is now eight separate cells, two on each core's VG, so it sees the sum
of the four cores and their diodes, DACs and distribution mirrors drop out. The 20 samples now spread from
-1.81% to +2.19%. The comparator's offset (1.78 mV one sigma, 0.45% of the sum) was left as it is, since
the whole spread fits the 5% at three sigma. These figures come from bench trim at tt with 20 samples and
from short DC runs of the bias path with one device group's mismatch left on (``signoff sim``, schematic
core). The whole run on the drawn core gives -1.60% to +2.82%.

Straps and leads that the extraction cannot see
-----------------------------------------------

The core's extraction holds capacitance only. From the drawn geometry each drain side has 0.063 ohm of
TopMetal2 strap at 2.45 GHz (0.044 ohm at DC, within the 0.05 ohm budget) and 0.04 nH, with 0.069 nH of
lead to the primary, and each gate side 0.38 ohm of Metal5 strap and 0.073 nH of lead to the secondary.
They are now wire estimates in pa_top. The gate leads moved the driver's tank from 2.45 to 2.34 GHz, so
the interstage secondaries were retuned from 0.515 to 0.45 nH, and the gate straps' loss lowered the tank's
Q enough for 400 ohm, not 200, across the driver's drains. The cores now see 23 to 25 ohm at their own
drains, and the 1 dB point at ss_hot fell from 25.5 to 24.5 dBm, 0.46 dB over the specification's 24 dBm
and 0.04 dB short of the plan's 24.5 dBm budget (``signoff sim power``, extracted core).

Band at the crossings of passives and transistors
-------------------------------------------------

The small-signal band misses at three crossings (``make crossings``, drawn core, ``doc/crossings.rst``).
Each gate tank holds a MIM share so that it stays tuned with drive, and the driver's tank is narrow, so the
10% that the MIM moves with the passives moves the response by 2 to 3% while the transistors' capacitance
does not follow. Three attempts are recorded, each judged by the ripple at the four corners first:

1. 400 to 800 ohm across each core's gates. The worst corner ripple fell only from 1.33 to 0.94 dB, and
   at 400 ohm the 1 dB point at ss_hot fell by 1.4 dB, because the driver has to feed the resistors.
2. 200 ohm across the driver's drains with the interstage retuned. The worst corner ripple was 0.84 dB
   (ff_cold), but the crossings gave 1.49 dB (ff_hot_low), 2.11 dB (ss_hot_bcs) and 1.47 dB
   (ff_cold_wcs), with 16.77 dB of least gain at ss_hot_bcs.
3. The gate straps' loss with 400 ohm across the driver's drains and the interstage retuned again. The
   worst corner ripple is 0.61 dB, and the crossings give 1.21, 1.88 and 1.27 dB, with 17.17 dB of least
   gain at ss_hot_bcs, the best figures so far.

A tank whose MIM share follows the transistors, or a broader driver tank bought with more driver current,
is the next step. The three crossings stand in ``signoff/pending``.

Spread before trim read too early
---------------------------------

With the drawn core in place the trim bench printed -28.0% at ss_hot before trim, against -18.5% with
the schematic core. It read that current 20 to 38 ns into the run. The logic's outputs are 0 at the
operating point, so every run starts at code 0, and at ss_hot the cores finish their step to the reset
code only near 44 ns. With the search held off, the current then stays within 0.02% of its final value up
to 1.2 us at all four corners, and the search's first code step comes with sense_en at 66 ns. The trim and
system benches now read 48 to 64 ns, with the start unchanged, and the trim bench prints the drift between
the window's halves (at most 0.007%). At ss_hot it reads -15.9%, the same as a copy of the bench started at
240 ns (bench trim, drawn core).

Replica source return
---------------------

The extraction joins all of a core's sources at its VSS port, so the 0.75 mV that the TopMetal1 source
trunks put under the cells at the trim target (ten 7.8 um trunks carrying 54 mA, at 0.018 ohm per square)
was invisible, and the replica's sources sat on die VSS. The drawn core's only VSS port is on its source
band at the foot of the diode column, with no port at the diodes themselves. A replica returned to that
port through a line of no resistance trimmed one code low at tt (78, -0.50%). pa_top now holds the trunks
as 14 mohm from each core's VSS port to die VSS, and each replica pair returns to its core's port through
0.75 ohm of TopMetal1 (6 um wide, 250 um long), which its 1 mA drops by the same 0.75 mV. The search then
ends on code 79 at -0.002% (bench trim, drawn core). This holds if the die's ground meets the source band
along its length; fed at the pin alone, the band adds 2.2 mV, about 1.8% on the trimmed sum.

Drawing the core
----------------

Six failures met while drawing and extracting pa_core (``signoff run signoff/pa_core.toml`` and
``signoff extract``, drawn core):

- LVS found 240 NMOS groups against 32, because each cell's node between input and cascode was local to
  the cell. The nodes are now strung per column on Metal3 and the columns joined by buses.
- Three dummy slots in the first DAC plan shared the reference gate, and LVS counted them as extra PMOS.
  The 381 units now sit in a point-symmetric plan around the reference that needs no dummies.
- Devices contacted at one end of the gate failed the pSD enclosure rules, because the implant missed the
  far end. Gates are now contacted at both ends.
- Via1 boxes 0.19 um tall produced no cut, so the gates floated in LVS. The script now draws 0.2 um vias
  on a 0.21 um Metal1 pad.
- KLU stopped at the first step of the core bench's transient on the unmerged extraction ("timestep too
  small"), and dropping capacitors under 1 fF let it run. The drawn core's own configuration uses the
  default solver, which is as fast there.
- DAC channel tracks that ran to the array's far edge put 0.7 to 1.35 pF on each branch net, and the
  system bench then raised fail (code 80). Tracks that stop at their last stub cut branch0 from 0.74 to
  0.07 pF, and the search ends on code 79 without fail.

The extracted core's output resistance at idle reads -665 ohm differential at tt, against +915 ohm for the
schematic (bench core). Mu and the odd-mode bench on the whole chain stay met at every corner with it, so
it is recorded here and not mended.

The real-number model
---------------------

The model's parameters come from two block runs at each corner (bench model): the driver into the
interstage, with each core's gates as their admittance at idle, and one extracted core driven through one
interstage transformer from the driver's share of the primary network, into its share of the combiner.
Four failures met on the way. The first three were found by running bench model at the four corners with
``signoff sim`` (drawn core extracted, other blocks schematic), and the last by the eight-level sweep:

- Rapp's curve alone could not follow the driver block. The class-AB driver's gain rises by about 1 dB
  before it compresses (at tt, +1.0 dB at 4 dBm in), so the fit ran to its largest smoothness with 0.71 dB
  of rms error, and the model's 1 dB point fell 1.33 dB below the chain's at tt. A gain-expansion term ahead
  of the driver's Rapp curve (columns expand_drive and vexp_drive) brought the fit's error to 0.01 to
  0.04 dB at every corner.
- The core block first drew its DC current through an ideal feed coil, and the model then put the 1 dB
  point 0.3 to 0.6 dB above the chain's at tt, ss_hot and ss_cold. In the chain each core's current comes
  through the PSCT primary halves, whose 0.53 ohm of loss drops about 50 mV at the 1 dB point, and through
  the bond wire. The block's feed coil now carries the halves' loss resistance, and its supply its share of
  the bond wire, which lowered the core's saturation amplitude by 4% at tt. The model's 1 dB point then sat
  within -0.33 to +0.35 dB of the chain's.
- The bench first solved the feed coil's quadratic for its small root, a coil of a few picohenries, whose
  loss then exceeded the port's conductance, and the bench stopped at every corner. It now takes the large
  root, the coil that carries the port's susceptance.
- A load that also matched the combiner port's third-harmonic susceptance, with a capacitor from each
  drain to ground, moved the errors the wrong way (+0.64 dB at ss_hot) and changed the core's small-signal
  gain at ff_cold by 0.55 dB, so the capacitors to ground coupled into the core's common mode. The load
  matches the port at the carrier only.

- The model's supply current was a straight line in each stage's swing, and the fit had to choose
  between the quiescent current and the class-B slope. The eight-level sweep at tt (``make sweep``) read
  200 mA at -20 dBm where the transistors drew 254 mA. Each stage's current is now the root sum of squares
  of its quiescent current and its class-B term, with the quiescent current taken from the block's
  small-signal level and the slope fitted over the others.

Three traps of the model's own code, found by its testbench (``make model-test``):

- Icarus reads ``"\r"`` as a plain r, so the table reader split the word corner at its letter r. White space
  is now tested by its byte codes.
- Rapp's curve overflowed to infinity at a large smoothness in deep compression (p = 200, a hundred times
  vsat), and the output fell to 0. Above vsat the curve is written in the reciprocal form, and the
  gain-expansion term likewise above vexp_drive.
- An input set at time 0 could arrive before the table was read and be missed. The model evaluates its
  outputs once more right after loading.

The remaining error comes from the cores not being alike in the chain. At ff_cold core 1 compresses 0.6 dB
less than the block's core at 7 dBm in, while the output grows 0.6 dB less than core 1's drain voltage,
so the outer and inner cores, with their different loads and phases, share the compression unevenly. The
model holds four equal cores, which its limits state.

Trim logic for production
-------------------------

- ``code_out`` followed the moving trial register, so a read during a search showed half-decided codes,
  and a second start lost the first result. A result register now takes the code, done and fail when a
  search ends and is cleared only by reset, and a new start clears done and fail but keeps the code.
- The flow script found no antenna count, because the router's antenna report is an empty file when no net
  fails. The count now comes from the routing log, and the report must still exist.
- Run with an empty HOME, the flow's tools wrote ``.klayout`` and ``.local`` there. The script gives them a
  folder inside the run folder.
- The platform reads the ABC clock period from a variable named ``clk_period`` or a literal ``-period`` in
  the SDC, so a clock variable of another name gave ABC 0 ps. The SDC uses ``clk_period``.

Device stress at full drive
---------------------------

Bench stress drives the chain at 10 dBm available from 50 ohm and prints the largest terminal voltages of
each RF device group over 20 cycles after 15 to settle. Bench stress_vswr does the same at ff_cold into four
loads on the VSWR 3:1 circle. Two failures were met while building them. The figures come from ``signoff
sim`` with the drawn core's merged extraction in all four core positions and the other blocks as schematics.

Peaks falling through the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench refused its own run at ff_cold. It asked the peaks of the window's two halves to agree
within 1%, and they differed by 2.3%. The chain's envelope overshoots after the drive comes on: the core
cascode's Vds, cycle by cycle, climbs to 2.950 V at cycle 13 and falls to 2.883 V by cycle 30, where a
60-cycle run holds it. A drive brought in over 8 cycles with a raised cosine only moved the overshoot 4
cycles later (2.951 V at cycle 17). The window therefore holds the overshoot's tail, and the figure at ff_cold
reads up to 0.06 V high (2.943 V). We kept the 15 settling cycles and now refuse only a peak that grows by more
than 1% from the first half of the window to the second, because a falling one errs on the safe side. The
same tail gives the largest line off the harmonics, in the bin next to the carrier (2.3275 GHz), at -44.0 to
-53.3 dBc under the four loads.

Core cascodes on the VSWR 3:1 circle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the 150 ohm load puts 4.71 V across the cascode of core 1 (Vgd 4.18 V), and 30 + j40 ohm puts
3.62 V across it (Vgd 3.16 V), against the kit's 3.0 V. 16.7 ohm and 30 - j40 ohm stay inside (2.72 and
2.74 V), and so do the driver's devices, with 2.99 V across its cascode at 150 ohm. The cascode's gate is
shared by both sides and held at AC ground by 21.6 pF, so all of the drain's swing above the cascode's
source falls across the cascode. Into 150 ohm the drain of core 1 reaches 6.19 V (1.83 V mean, 2.76 V at
2.45 GHz and 1.28 V at 4.9 GHz, in phase), while the source stays below 1.48 V.

Three fixes were tried on copies of the circuit outside the tree, each with the same bench at ff_cold and
then with bench power at ss_hot, where the unchanged chain gives 19.47 dB of small-signal gain, a 1 dB
point of 24.33 dBm and 25.4% PAE. The cascode figures are for 150 ohm.

.. list-table::
   :header-rows: 1

   * - Fix
     - Core cascode Vds, Vgd
     - Power at ss_hot
   * - Series trap at 4.9 GHz (0.527 nH and 2 pF of MIM) from every primary end to VSS, with the tuning
       MIM cut from 4.1 to 1.44 pF to keep the carrier tuned. The drain's second harmonic falls to 0.42 V.
     - 3.48 V, 2.89 V
     - not run (output into 150 ohm up 0.36 dB)
   * - A cascode gate for each side, fed from the cascode bias through 200 ohm of rppd with 4 pF of MIM to
       VSS, so that it follows the drain (0.86 V at 2.45 GHz) and the input device takes a share. Every
       bound is met under all four loads, the worst being 2.75 V across the driver's cascode at 30 - j40
       ohm.
     - 2.30 V, 2.24 V
     - 15.2 dB, 22.49 dBm, 17.2% (a level settled only to 0.73%)
   * - The trap with a gate for each side on 12 pF. The driver's cascode reads 2.71 V.
     - 2.62 V, 2.32 V
     - 16.9 dB, 23.73 dBm, 22.1% (a level settled only to 0.76%)

A cascode gate that follows the drain costs gain in both stages. With 12 pF the core's own stage lost 1.1 dB
and the driver's stage 1.5 dB, so the cores' gates also load the interstage differently. None of the three
holds the specification's 24 dBm at ss_hot, and each changes the drawn core or the output network, so none
was committed. The power figures and the second fix's
stress figures come from ``signoff sim`` on copies of the tree, with the drawn core's merged extraction
edited to match its edited schematic. The first and third fixes' stress figures come from the bench's own
150 ohm deck, edited and run by ngspice.

The second harmonic at the centre taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cause turned out to be the drains' second harmonic, not the cascode's gate. The second harmonic is in
phase at both ends of a primary, so it flows through both halves into the centre tap, and neither the load
nor the differential tuning sees it. With the centre taps tied straight to VDD, each half-primary (0.215 nH
for this in-phase current) resonated with the 4.1 pF tuning MIM near 5.4 GHz, so at 4.9 GHz each drain saw
about 40 ohm of inductive reactance behind its 0.11 nH strap. Into 150 ohm the drain of core 1 then carried
1.27 V of second harmonic in phase with the carrier's peak.

Each centre tap now has 7.3 pF of MIM to VSS and takes VDD through a 0.5 nH feed line of 0.15 ohm
(subcircuit pa_centre_tap). Above the feed's own resonance near 2.6 GHz the pair acts as 5.2 pF, which with
the half-primary and the strap is a series resonance at 4.9 GHz, so each drain sees a short there. Into
150 ohm the drain's second harmonic falls to 0.11 V and its peak from 6.19 to 3.94 V. The carrier never
reaches the centre taps, so the small-signal gain, ripple and mu do not move, and the 1 dB point at ss_hot
rises from 24.33 to 25.14 dBm (PAE 25.4 to 29.2%). The terminations tried, on the bench's own 150 ohm deck at
ff_cold run by ngspice:

.. list-table::
   :header-rows: 1

   * - Termination
     - Drain second harmonic
     - Core cascode Vds
   * - None (as before)
     - 1.27 V
     - 4.71 V
   * - Series trap at each primary end, 0.417 nH and 2 pF with the strap, tuning MIM cut to 1.44 pF
     - 0.23 V
     - 3.08 V, with the third and fourth harmonics grown to 0.43 and 0.32 V
   * - Half of the tuning MIM to a common node per primary, with 0.16, 0.22 or 0.28 nH from it to VSS
     - 0.88, 0.41, 0.56 V
     - 3.58, 3.12, 3.23 V, since so small a coil gives too narrow a short
   * - Centre tap, 5.73 pF with a 2 nH feed
     - 0.04 V
     - 2.72 V
   * - Centre tap, 6.25 pF with a 1 nH, 0.3 ohm feed
     - 0.04 V
     - 2.53 V, but the output into 150 ohm fell 0.56 dB from the feed's DC drop
   * - The same with 15 ohm across the feed
     - 0.26 V
     - 2.86 V
   * - Centre tap, 7.3 pF with a 0.5 nH feed (chosen)
     - 0.11 V
     - 2.67 V
   * - Centre tap, 8.7 pF with a 0.3 nH feed
     - 0.15 V
     - 2.71 V

Two side effects are worth knowing. The in-phase kick of bench oddmode rings longer at tt (0.396 against
0.193 ten cycles on); 27 ohm across each feed brings it to 0.325 but lifts the cascode at 150 ohm to 2.82 V.
The worst corner became ss_cold, at 0.441 against the row's 0.5 (whole run of 95142c2), with the feed
undamped. Into 150 ohm the output's third
harmonic rose from 1.96 to 3.35 V against 11.9 V at the carrier. The driver's cascode is now the device
with the least margin on the circle (2.84 V at 30 + j40 ohm).

The whole run of 95142c2 met every row at every corner with the traps in place, but mismatch sample 14 of
the trim bench at tt stopped with "timestep too small" at 559 ns, during the search's last checks, so rows
iq_trimmed_mismatch and trim_no_fail_mismatch had no value and stand in ``signoff/pending``. Each trap's
feed (0.5 nH against 7.3 pF, 0.15 ohm) is an undamped resonance near 2.6 GHz on the cores' supply, which the
DAC's current steps can ring. The other 19 samples trimmed within 1.61% of the target.

Each feed now has 27 ohm of rppd across it (a Q near 3.3 at 2.6 GHz). The trim deck of sample 14, run by
ngspice from that run's own folder, stopped at 559 ns as before without it, and finished with 15 ohm and
with 27 ohm, both on code 77. Each resistor is rppd 20 um wide; past the 1 dB point at ff_cold (7 dBm in,
the power bench's deck of the whole run of 3fb912d rerun by ngspice with the centre taps saved) it carries
5.5 mA rms and 9.7 mA at its peak, 0.28 mA per um of width against the 1.2 that the kit's process
specification allows (section Rppd). With the damping in place (``signoff sim`` at f00247b, drawn core, fingers
merged as in the note on the cost of CI below, so the samples are new draws), all 20 samples at tt end
without fail and within -2.61% and +2.47% of the target, and the whole run of 3fb912d gave the same
figures as below. The damping costs a little at the second harmonic
and gives the odd-mode kicks more loss:

.. list-table::
   :header-rows: 1

   * - Figure
     - Feed undamped (whole run of 95142c2)
     - 27 ohm across each feed
   * - 1 dB point and PAE at ss_hot
     - 25.140 dBm, 29.2%
     - 25.025 dBm, 28.72%
   * - 1 dB point and PAE at tt
     - 26.685 dBm, 33.2%
     - 26.638 dBm, 32.92%
   * - Largest Vds on the VSWR 3:1 circle at ff_cold, core cascode and driver cascode
     - 2.65 V and 2.839 V
     - 2.828 V and 2.807 V
   * - Largest spur on the circle at ff_cold
     - -42.23 dBc
     - -42.55 dBc
   * - Odd-mode decay at ss_cold (the worst corner before)
     - 0.441
     - 0.3305
   * - Gain, ripple and mu at tt
     - 21.51 dB, 0.56 dB, 1.036
     - 21.508 dB, 0.559 dB, 1.0357

The model's core block at first kept its drains' even mode on an uncoupled feed coil with no trap, so it
missed the new short, and the model's 1 dB point fell to 0.446 dB below the chain's at ss_hot. Its feed
halves are now coupled to give the primary's even-mode inductance, with pa_centre_tap at their centre, and
the difference is -0.149 dB at ss_hot and -0.083 dB at tt. These figures come from ``signoff sim`` of
benches stress_vswr, stress, power, sparam, oddmode, system and model at fde087b and 6ca7cb1, with the
drawn core's merged extraction and the other blocks as schematics.

The band at the crossings
------------------------

At ss transistors with bcs passives (85 C, 1.71 V) the least in-band gain falls to 17.17 dB with 1.88 dB of
ripple, and ripple reaches 1.21 dB at ff_hot_low and 1.27 dB at ff_cold_wcs (``make crossings``). The gate
tanks' MIM shares and the driver's narrow tank (1.35 pF of MIM with 400 ohm across the drains) move 10%
with the passives while the transistors' own capacitance does not. The three attempts recorded before the
specification stood were retried with design changes, each judged by a fixed-code AC run over the four
corners and five crossings and then by the power and model benches.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Small signal
     - What it cost
   * - A. Driver doubled (700 input and 800 cascode fingers a side), a matched balun (1.09 and 0.53 nH,
       no MIM across the driver's gates) and gate tanks tuned by the gates alone (2.49 nH primaries, no
       MIM across the cores' gates, 250 ohm across the driver's drains)
     - band met, least gain 22.37 dB, ripple 0.72 dB, input return loss 14.7 dB at tt
     - 1 dB point 19.05 dBm at ss_hot. The core gates' tanks detune with drive and take the driver's load
       with them, so the driver lost 0.53 dB already at -3 dBm in
   * - B. As A, with the 1.5 pF across each core's gates kept, 2.3 nH primaries and 97 ohm across the
       driver's drains
     - band met, least gain 20.38 dB, ripple 0.75 dB, return loss 13.0 dB at tt
     - 1 dB point 23.26 dBm and 21.4% PAE at ss_hot. The lower-Q driver tank needs 22% more driver current
       for each volt at the cores' gates, and the driver lost 0.64 dB at 3 dBm in
   * - C. The driver doubled, its tank staggered below the band (0.94 pF with about 100 ohm across its
       drains, 2.15 nH primaries) and the balun's secondary above it (0.85 and 0.38 nH, no MIM across the
       driver's gates), so that their slopes cancel
     - every corner and crossing met: least gain 19.08 dB (ss_hot_bcs), ripple at most 0.76 dB
       (ff_cold_wcs), mu at least 1.034
     - return loss 4.8 dB at tt (12.4 dB before), and the model's 1 dB point 0.617 dB above the chain's at
       ff_cold, against the specification's 0.5 dB

Attempt C held every crossing with the 1 dB point at 25.34 dBm or more there (with the centre-tap traps of
the note above), 288 mA of quiescent supply current at tt, and every stress bound, and was merged for a
whole run. That run found the model's agreement broken: the stronger driver and the lower source resistance
behind each core's interstage (17.6 against 9.4 ohm at tt) give the core block a compression curve that the
model's plain Rapp stage fits only to 0.19 to 0.35 dB rms, against 0.02 to 0.09 before, and the model's
1 dB point lands 0.30, 0.15, 0.35 and 0.62 dB above the chain's at tt, ss_hot, ss_cold and ff_cold. Block
levels packed nearer the 1 dB point (driver block from -2 to 8 dBm in place of 0 to 10) left ff_cold at
0.53 dB. The core stage of the model needs an expansion term like the driver's before this tuning can
stand, so attempt C was taken back and the three crossings stay in ``signoff/pending``, at the figures
above. Its input match is the other open point: a linear model of the chain built from each corner's
extracted driver and core admittances (within 0.1 dB of ngspice) found no balun and interstage that gave
12.4 dB of return loss at tt with ripple under about 1.1 dB at this driver size. A gate-tank capacitor that
follows the transistors rather than the passives (a MOS capacitor) is the lever left.

The figures come from ``signoff sim`` of benches sparam, power and system at the corners and of
``benches/crossings.toml`` at the crossings (attempt C at 09e6f28 and, with the traps, 28c4e6e), and from
the whole run of 28c4e6e for the model bench, with the drawn core's merged extraction and the other blocks
as schematics.

The core current probe
----------------------

The trim and power benches read the summed core current from the drops across the primaries' loss
resistors, taken from VDD. Once the centre taps sat behind their feed lines, the probe also counted the
feed's 7.5 mV drop in every core and read the trimmed current 28% high (256 mA against 200) while the
search and the circuit were unchanged. It now reads each half from its own centre tap, and the trimmed
current at tt is -0.02% from its target again (``signoff sim`` of bench trim at tt).

Time of CI
----------

The model bench (39 CPU-minutes over the four corners), the flow (2) and the coupling fault (10) added about
51 CPU-minutes to the 158 of the whole run of ae0c809. The whole run of 3a25b6a took 208 CPU-minutes and 33.4
minutes on 8 cores with nothing else running, against the 30 aimed at, after two changes:

- The power bench started from 4, 6 and 8 dBm, which missed the 1 dB point at ss_cold and ff_cold, so those
  corners ran the chain twice. It now starts from 3, 5 and 7 dBm, which bracket the point at every corner in
  one run, and the model bench uses the same levels. That saved about 11 CPU-minutes.
- The two configurations ran one after the other, and ``signoff/pa_core.toml`` took 5.2 minutes on its own.
  They now run side by side.

The rows of ``signoff/pa.toml`` took 25.6 minutes with the cores full, and signoff runs the three faults
after them, which added 6.8 minutes. The system deck (``make``) was tried once without its 1 ns largest
step: 248 CPU-seconds against 234, as the step follows the transient's error control there.

The trim deck then showed where the time goes. Copies of the 27 C search deck of the whole run of 3a25b6a, run
by ngspice alone at tt, took 167 CPU-seconds as they stood, and neither a looser absolute current or voltage
tolerance nor a looser truncation factor moved it by more than 4%, but the charge tolerance did: 106
CPU-seconds at 0.1 pC and 78 at 0.3 pC, against the default 0.01 pC. So the devices' charges, not the node
voltages or branch currents, hold the step down through the search. At 0.3 pC every corner and all 20 mismatch
samples end on the same code as with the default, with the trimmed current within 0.0008 points, and the
IREF-open search still raises fail. The trim, IREF-open and system decks now take it. The system deck's gain
in its RF window moves by 0.009 dB, and ``make`` takes 173 CPU-seconds. The benches whose figures are RF
waveforms keep the default: on the chain's four-level run 0.1 pC saved 13% and moved the 1 dB point by 0.012
dB. The whole run of 77742e5 then took 21.3 minutes and 127 CPU-minutes, and that of 084e654 19.5 minutes and
115, with every figure as before but the trim bench's currents (within 0.0008 points) and the system deck's
gain (within 0.04 dB).

Cost of verification
--------------------

CI took 120 CPU-minutes when we summed every run of both configurations on this machine (``signoff sim``
of each bench at each corner, drawn core, the faults counted as their benches' runs), and on a core 2.9
times slower two command benches ran into their time-outs. Each RF setting below was judged against a
finer run of the same deck, and every setting was then checked at all four corners against the deck as it
was.

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting
     - CPU, before and after
     - What moved
   * - Power run of the chain (benches power and model)
     - trapezoidal at 6 ps and 1e-3, was gear at 4 ps and 1e-4
     - 242 and 171 s (ss_hot, side by side)
     - 1 dB point -0.007 to +0.009 dB, PAE within 0.03 points, stage gains within 0.018 dB
   * - Model block runs
     - 20 cycles a level with 12 settling, trapezoidal at 8 ps; were 30 and 15 at gear 4 ps
     - 132 and 45 s (ss_hot, side by side)
     - model_p1db -0.010 to +0.008 dB
   * - Odd-mode kicks
     - trapezoidal at 4 ps, kicks 6 ns apart; were gear at 5 ps, 10 ns apart
     - 170 and 111 s (tt, side by side)
     - the decay, see the note below
   * - Core bench (``signoff/pa_core.toml``)
     - trapezoidal at 8 ps and 1e-3, was gear at 4 ps and 1e-4
     - 41 and 18 s (tt)
     - 1 dB point within 0.012 dB
   * - IREF-open search
     - relative tolerance 1e-3, was 1e-4
     - 73 and 35 s (tt)
     - none: code 0 with fail raised at tt and ss_cold
   * - Trim, system and 27 C search decks
     - noopiter
     - 2.6 s less a run
     - none: every printed figure equal at four corners and 20 samples

For the chain we first compared gear at 4 ps with gear at 2 ps. At ss_hot the 1 dB point was 0.022 dB
low, and at ss_cold 0.015 dB, so that is the accuracy we held to. Trapezoidal integration does not damp
the carrier, and at 6 ps it reads the point 0.019 and 0.022 dB low. At 8 ps it read ss_cold 0.051 dB low
and the settling 0.257% against 0.055%, and at 10 ps ss_hot moved by 0.042 dB, so 6 ps is the largest
step that holds. The block runs of the model settle more slowly than the chain, so their cycles were
judged by the model's 1 dB point against 45 cycles with 30 of settling, which moved it by 0.025 dB at
ss_hot. The figures after the cut come from ``signoff sim`` of benches power, model, sparam, system,
trim (with its 20 samples), trim_iref_open, oddmode and core at their corners.

The command benches' time-outs are now three times their longest run here times 2.9: 45 minutes for
power, 51 for model, 14 for sparam and 23 for the flow. The deck benches stay under signoff's 30 minutes
on that count (system, the longest, needs about 24).

The sum after the cut is 97 CPU-minutes, against the 60 that CI must keep and the 50 aimed at. 50 of the
97 are trim searches that we could not make cheaper (next note): 28 runs of bench trim (corners, samples
and the replica fault), 2 of trim_iref_open and 16 searches at 27 C in benches power, sparam and model and
in the coupling fault. Bench system searches too.

Trim decisions at the comparator's threshold
--------------------------------------------

A relative tolerance of 1e-3 in the trim deck takes 35 CPU-seconds against 57 for the 27 C search at
ss_hot, and every sense voltage at the strobes stays within 4 uV. It still moved codes. At ff_hot_low
the search ended on 44 where the deck as it was, and also 2e-4 and 5e-5, end on 43. Sample 18 at tt
ended on 84 against 83, and the 27 C search at ff_cold on 40 against 39. At ss_hot_bcs the run stopped
with "timestep too small" at 620 ns, during the last checks. 5e-4, a looser truncation factor (xtrtol 3
to 7) and a charge tolerance of 1 pC each moved one of these codes, and trapezoidal integration at 3e-4
ended the system deck's search at ff_hot_low on 44 with fail raised.

The cause is in the search, not in the tolerance. At several strobes the sense voltage sits within a few
microvolts of the comparator's threshold at that strobe (at the 27 C search at ss_hot and ff_cold the
fifth strobe reads -0.774 and -0.785 mV), so the decision hangs on how the latch's regeneration is
integrated. At ff_cold 2e-4 ends on 40 while 1e-4, 5e-4 and 1e-5 end on 39. A real die has
the same ambiguity, settled by noise, and the trimmed current then lands one LSB (0.5%) either way. The
trim decks therefore keep their tolerances. A cheaper search needs a decision that is clear of the
threshold by more than the integration error, for example a comparator with more gain ahead of its latch,
which is a circuit change.

The odd-mode bench read its rings low
-------------------------------------

Gear at 5 ps damps a ring near 10 GHz by about 40% over ten cycles, so bench oddmode read the decays
low. Gear and trapezoidal integration at 1.25 ps agree within 0.005 on every kick at tt, and the
worst kick there leaves 0.20, not 0.118. At ff_cold the ring between the drains of cores 1 and 2 (11.7
GHz) leaves 0.43 to 0.45 (trapezoidal at 4 ps and 2 ps, gear at 1.25 ps), against 0.129 before and the
row's 0.5. The bench now runs trapezoidal at 4 ps. Its worst decay per corner, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gear at 5 ps
     - Trapezoidal at 4 ps
   * - tt
     - 0.118
     - 0.205
   * - ss_hot
     - 0.059
     - 0.098
   * - ss_cold
     - 0.057
     - 0.127
   * - ff_cold
     - 0.129
     - 0.434

At the fast crossings the worst kick leaves 0.358 (ff_hot_low) and 0.147 (ff_cold_wcs). The row is
still met, but at ff_cold with 0.07 to spare. The figures come from ``signoff sim`` of bench oddmode,
drawn core.

The driver's Rapp fit at ff_cold
--------------------------------

With the 27 C search ending on 40 at ff_cold (the 1e-3 trim deck above) and the shorter block runs, the
model bench's expanding Rapp fit of the driver settled on a wrong minimum (0.70 dB of error, vsat 202 V)
and the model's 1 dB point fell outside its levels. Either change alone gave a good fit (0.013 and
0.014 dB). With code 39 the fit is as before, but it sits close to that edge at ff_cold.

It fell over that edge once the centre-tap feeds were damped: the driver block's gate swings moved in
their fourth digit, and the fit stalled again at 0.69 dB (expansion 0.06 with a knee of 3e-8 V, vsat 201
V), so the model bench stopped at ff_cold. The driver's gain there rises 1.1 dB before it compresses, and
the plain Rapp fit, from which every start took its saturation and smoothness, has no knee to start from.
Each start of the expanding fit now also tries the top input's linear output as saturation with a
smoothness of 1. The same points then fit within 0.021 dB and model_p1db is -0.177 dB at ff_cold
(``signoff sim`` of bench model at f00247b, drawn core extracted). ``tests/test_rapp.tcl`` holds those seven points at full precision; the
fit as it was fails that test.

The cost of CI against its 60 CPU-minutes
-----------------------------------------

CI must keep within 60 CPU-minutes on the machine that measures it, so that a 2-core machine 2.9 times
slower still ends within its 120 minutes. It does not, and three attempts show why.

1. The RF settings of the note on the cost of verification (trapezoidal steps, shorter block runs and
   kicks, a looser tolerance for the IREF-open search) took the sum from 120 to 97 CPU-minutes on the
   machine of that note, with every figure within the accuracy stated there.
2. Looser tolerances in the trim deck (the note on trim decisions) would take a third off each search,
   but they move codes, because at several strobes the sense voltage sits within microvolts of the
   comparator's threshold. Not taken.
3. Magic draws the edge fingers of each array with larger junctions, so ``layout/merge.tcl`` left each
   core as 114 MOS instances where it now has 85. Edge fingers now join their device with each junction
   area and perimeter averaged over the device, which keeps the totals and so the junction's charge. The
   27 C search at tt, run by ngspice from the folder of ``signoff sim`` of bench power at a8befdc (drawn
   core extracted) with both netlists side by side, took 120.3 CPU-seconds against 140.3 (load time 116
   against 133 s) and ended on the same code with the same trimmed current to five digits. Every deck
   gains about as much, since the kit's PSP model is 82% of the CPU time (ngspice's own accounting of that
   run). ``signoff/pa_core.toml`` still passes DRC, LVS and its row on the merged netlist.

What is left is the trim search itself. A search is a 0.7 us transient of the whole die, and its CPU is
the PSP model evaluated on about 550 MOS instances (660 before the merge above) at some 18,000 Newton
iterations. signoff/pa.toml runs 55 of them: 24 in bench trim (four corners and 20 mismatch samples), 4 in
the replica fault, 2 in trim_iref_open, 4 in bench system, and the 27 C searches of benches power, model,
sparam and stress at four corners, of stress_vswr once and of the coupling fault at four corners. At about
100 CPU-seconds each on this machine that is 92 CPU-minutes before any RF run, and the 34 searches that
the rows of the specification themselves need (trim, its samples and fault, IREF open and system) already
take 57. A cheaper search needs a circuit change: a comparator with more gain ahead of its latch, so that
a looser tolerance keeps the codes, or a search that settles each bit in fewer clock cycles. The whole run
of 3fb912d (``.ci/run`` on a clean clone, 8 cores) took 199 CPU-minutes and 35.1 minutes of wall time,
against 233 and 41.7 for that of 95142c2, and that figure stands with row ci_cost in ``signoff/pending``.

The model's agreement then moved into the power bench, which fits the model from its block runs and runs
it on the chain's own four levels, so the model bench's four 27 C searches and four chain runs are gone and
51 searches remain. The whole run of aa57ed9 took 78 CPU-minutes and 15.5 minutes on a machine that ran
the same decks about 2.4 times faster than the one of 3fb912d, which puts it near 190 there, still about
three times the 60.

The comparator's kickback against the tester's IREF capacitance
----------------------------------------------------------------

A tester reaches IREF through its channel, cable, probe and pad, so the pin carries several to tens of pF.
With 10 pF from the pin to ground the search ended low at every corner. pa_top tied the comparator's
reference input, and the replica's reference tap with it, straight to the pin, while the other input
sat behind the replica's sense node. The StrongARM pair draws gate charge from both inputs at every
strobe. The pin's capacitance held the reference input still while the sense input moved, and that read
as about 20 mV of offset against the 0.39 V sense drop, so the search stopped 7 to 13 codes low. The
trim benches had modelled the tester as an ideal 4 mA source with 100 kohm and no capacitance, so both
inputs saw the same impedance and the kick cancelled.

Each Kelvin tap in pa_replica is now about 1 kohm of rppd into 2 pF of MIM, and the comparator reads
vref and vrep from the two taps. The kick now lands on the same on-chip RC at each input, and the pin's
capacitance sits behind its tap. A bench of the comparator alone between two 98.6 ohm sense resistors,
clocked as the search clocks it and not kept, set the size. Between 1 fF and 100 pF on the pin the trip
point moved by 200 uA of replica current with the pin on the input, 9 to 12 uA with taps of 1 kohm and
1 pF or 500 ohm and 2 pF, and 3 to 5 uA with 1 kohm and 2 pF or 2 kohm and 1 pF. One LSB is 20 uA. The
tester's source in ``benches/die_search.spice`` now carries 10 pF, so every search of the project sees it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin bare, taps shorted (whole run of 3fb912d)
     - 10 pF, taps shorted
     - 10 pF, 1 kohm and 2 pF taps
   * - tt
     - 79, -0.01%
     - 69, -4.96%
     - 80, +0.49%
   * - ss_hot
     - 115, -0.03%
     - 108, -3.04%
     - 116, +0.40%
   * - ss_cold
     - 115, +0.21%
     - 108, -2.82%
     - 116, +0.64%
   * - ff_cold
     - 38, +0.37%
     - 25, -7.62%
     - 38, +0.37%

Each cell gives the code found at the corner and the summed core current against its target (``signoff
sim`` of bench trim at 083f39f with the 10 pF added, and at aa57ed9, drawn core extracted). The 20 mismatch samples at tt
now lie between -2.61% and +2.96%, none with fail. ``make iref-pin`` runs the 27 C search on the tt, ss
and ff process with 0 to 1000 pF on the pin. Up to 300 pF each ends on the same code (80, 120 and 40)
with the current within 0.001 points. At 1000 pF the ss search ended on 119 with fail raised. The pin then
follows the die's VDD through its 97 ohm sense resistor with a time constant near 100 ns, while the
replica side follows within a few ns, and VDD moves by up to 0.7 mV with each DAC step. That shifted the
deciding strobe by 0.26 mV, where it sat within 0.1 mV of the threshold.

The taps cost some settling. The largest move of the sense voltage over the 5 ns before a strobe rose from
0.13 to 1.26 mV at tt and from 1.89 to 6.49 mV at ss_hot. Those largest moves come after the large early
steps, far from the threshold. At the strobes that decide within 1 mV of it, about 0.6 mV of the step is
still to come at ss_hot, with the sign it already has (that run's deck at ss_hot, rerun with the sense
voltage printed at each strobe), so at worst a decision within a third of an LSB of
the threshold flips and the result moves by one LSB.
