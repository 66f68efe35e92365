=====================================================
anapowercombiner: 2.45 GHz class-AB power amplifier
=====================================================

The macro is a 2.45 GHz class-AB power amplifier for a WLAN transmitter on IHP SG13G2, run from one 1.8 V
supply into 50 ohm. A cascode differential driver feeds four differential cascode cores through an
interstage transformer, and a parallel-series combining transformer (PSCT) sums their power at RFOUT. The
cores' quiescent current is trimmed once per die at 27 C by the trim logic (``rtl/pa_trim.sv``), which the
SoC builds into its own logic, and the code found is kept in the SoC's fuses.

Figures below come from the last whole run, ``.ci/run`` on a clean clone of revision aa57ed9, with the drawn
core's merged extraction in all four core positions and the driver, bias, replica and comparator as
schematics. The coils are the lumped coupled-inductor model of the
PSCT and the other transformers, not an EM simulation.

Pins
====

Analog macro (``pa_top``):

========== ========= ======== ==================================================================
Pin        Direction Domain   Description
========== ========= ======== ==================================================================
RFIN       in        RF       single-ended input, 50 ohm
RFOUT      out       RF       single-ended output into 50 ohm, the PSCT's secondary
VDD, VSS   supply             1.8 V supply and ground of the RF chain and the bias
VDDD       supply             1.2 V supply of the level shifters and the comparator's output
TRIM[7:0]  in        VDDD     DAC code (``code`` of the trim logic)
SENSE_EN   in        VDDD     turns the replica on; asserted only during a search
CMP_CLK    in        VDDD     comparator clock
CMP_OUT    out       VDDD     high when the replica's current exceeds the reference
IREF       in        current  tester reference, 4 mA sunk from the pin during a search
========== ========= ======== ==================================================================

Trim logic (``pa_trim``), on VDDD in the SoC's logic:

=============== ========= ==========================================================================
Port            Direction Description
=============== ========= ==========================================================================
clk             in        trim clock, 100 MHz
rst_n           in        asynchronous reset; holds the nominal code 78 (DAC factor 1.0)
start           in        a rising edge begins a search (synchronised)
cmp             in        comparator decision, from CMP_OUT
trim_in[7:0]    in        code from the tester or the fuses in mission mode
search          in        1 puts the searched code on the DACs, 0 puts trim_in there
read_load       in        while high, the readout frame follows the held result (synchronised)
read_shift      in        each rising edge shifts the frame by one bit (synchronised)
code[7:0]       out       code to TRIM[7:0]
code_out[7:0]   out       searched code, held from the end of a search to the next end or reset
done, fail      out       search finished; result at either end of the range or not bracketing
sense_en        out       to SENSE_EN
cmp_clk         out       to CMP_CLK
read_data       out       serial readout: fail, then done, then code_out from its MSB
=============== ========= ==========================================================================

Operating conditions
====================

=================================== =================================================
Condition                           Range
=================================== =================================================
VDD                                 1.71 to 1.89 V
VDDD                                1.08 to 1.32 V
Junction temperature                -40 to 85 C
Band                                2.40 to 2.48 GHz
Source and load                     50 ohm
IREF during the search              4 mA sunk, at 27 C, up to 300 pF at the pin
Trim clock                          100 MHz
=================================== =================================================

The search gives the same result with 0 to 300 pF from IREF to ground, which a tester's channel, cable
and probe put there: the 27 C search on the tt, ss and ff process ends on the same code across that range,
with the core current within 0.001 points (``make iref-pin`` at aa57ed9, drawn core extracted). With
1000 pF the search at ss ended one code low with fail raised, because the pin then follows the die's VDD
with a time constant near 100 ns.

The specification's corners are typical (tt, 1.8 V, 27 C), slow and hot (ss_hot, 1.71 V, 85 C), slow and
cold (ss_cold, 1.71 V, -40 C) and fast and cold (ff_cold, 1.89 V, -40 C), with the passives' typical values.
The crossings of slow or fast transistors with the opposite passives are in ``doc/crossings.rst``.

Absolute maximum ratings
========================

The kit's model card for sg13_hv_nmos gives 3.0 V for VDS_MAX, VGS_MAX and VGD_MAX, and the stress benches
bind every RF device to them. They drive RFIN at 10 dBm available from 50 ohm, 4 to 7 dB past every corner's
1 dB input, and take each device group's largest terminal voltage over 20 cycles after 15 to settle. At
ff_cold the same drive runs into four loads on the VSWR 3:1 circle. The figures are from benches stress and
stress_vswr in the last whole run.

================ ======== ======= ======= ======= ======= ========= ========
Device group     Voltage  tt      ss_hot  ss_cold ff_cold VSWR 3:1  Rating
================ ======== ======= ======= ======= ======= ========= ========
Driver input     Vds      1.26    1.06    1.09    1.49    1.54      3.0
Driver input     Vgs      1.46    1.52    1.57    1.38    1.39      3.0
Driver input     Vgd      1.20    1.26    1.38    1.14    1.18      3.0
Driver cascode   Vds      2.51    2.26    2.68    2.77    2.81      3.0
Driver cascode   Vgs      1.44    1.40    1.46    1.50    1.51      3.0
Driver cascode   Vgd      1.78    1.47    1.86    2.13    2.17      3.0
Core input       Vds      1.16    0.99    1.03    1.32    1.31      3.0
Core input       Vgs      1.50    1.51    1.63    1.46    1.53      3.0
Core input       Vgd      1.28    1.22    1.48    1.43    1.53      3.0
Core cascode     Vds      2.13    1.92    2.16    2.33    2.83      3.0
Core cascode     Vgs      1.58    1.44    1.55    1.70    1.83      3.0
Core cascode     Vgd      1.54    1.30    1.50    1.82    2.32      3.0
Driver cascode   Vdb      3.44    3.08    3.48    3.83    3.86      printed
Core cascode     Vdb      3.24    2.88    3.14    3.59    4.12      printed
================ ======== ======= ======= ======= ======= ========= ========

All voltages are in volts. The VSWR column is the worst of the four loads (16.7 ohm, 150 ohm and 30 +/- j40
ohm). The core cascode's 2.83 V, into 150 ohm, is the least margin of any device (0.17 V), and the driver
cascode's 2.81 V the next. No spectral line other than the harmonics comes within 42.5 dB of the carrier
under any load (at most -40 dBc required). Each primary's centre tap has a second-harmonic trap (7.3 pF of
MIM behind a 0.5 nH feed line with 27 ohm across it), which keeps the drains' second harmonic small, so a
3:1 mismatch at 10 dBm of drive leaves the core cascode inside its rating.

The same card gives VDB_MAX and VSB_MAX of 1.6 V, equal to the thin-oxide card's, and every cascode drain on
1.8 V exceeds that at rest. No other source for the hv devices' junctions is on this machine, so the
junction voltages (|Vdb|, |Vsb|, |Vgb|) are printed by the benches and shown above for the drains, but not
bound. The input devices' junctions stay within 1.6 V, and the largest |Vgb| is 2.45 V against the card's
VGB_MAX of 3.0 V.

Electrical characteristics
==========================

The power and S-parameter benches search at 27 C on their corner's process and supply first, as the production
test does, and then run at the corner's temperature with that code. The trim bench searches at its own corner.
Every search sees the tester's 4 mA source with 100 kohm and 10 pF on IREF. Power figures come from a stepped
drive of four levels (-20, 3, 5 and 7 dBm available at RFIN), each run for 15 cycles to settle and 25 measured
cycles. All figures are from the whole run of aa57ed9, on the chain with the drawn core extracted, except
where the bench column says otherwise.

============================================== ========== ======== ======== ======== ======== ===============
Parameter                                      Bench      tt       ss_hot   ss_cold  ff_cold  Limit
============================================== ========== ======== ======== ======== ======== ===============
Output power at 1 dB compression (dBm)         power      26.62    24.98    26.42    27.08    at least 24
PAE at that point (%)                          power      32.9     28.6     35.1     33.1     at least 20
Supply current at that point (mA)              power      769      636      728      814
Gain at 2.45 GHz, -20 dBm in (dB)              power      22.12    19.54    24.00    24.86
Least gain, 2.40 to 2.48 GHz (dB)              sparam     21.58    19.19    23.57    24.29    at least 18
Gain ripple, 2.40 to 2.48 GHz (dB)             sparam     0.55     0.36     0.61     0.59     at most 1
Least stability factor mu, 1 to 7.5 GHz        sparam     1.036    1.047    1.045    1.026    above 1
Gain after the die's own search (dB)           system     22.09    19.29    23.73    24.70    at least 18
Quiescent supply current (mA)                  trim       257.1    253.9    253.9    260.7    at most 310, tt
Trim code found at 27 C                        power      80       120      120      40
Trim code found at the corner                  trim       80       116      116      38
Codes left to the nearer end                   trim       80       116      116      38       at least 1
Core current before the search (%)             trim       -0.50    -15.88   -15.77   +24.77   printed
Core current after the search (%)              trim       +0.49    +0.40    +0.64    +0.37    within 5
Core current with the 27 C code (%)            power      +0.50    +2.16    +2.38    +1.60
Bias settled after power-up (us)               startup    0.89     0.91     0.92     0.89     at most 10
Odd-mode ring left after ten cycles            oddmode    0.295    0.332    0.331    0.429    at most 0.5
Model's 1 dB point less the transistors' (dB)  power      -0.22    -0.24    -0.18    -0.12    within 0.5
============================================== ========== ======== ======== ======== ======== ===============

The input match is about 12 dB of return loss or better across the band at tt (worst 12.4 dB, bench
sparam at tt at b04f4af, whose input side has not changed since).

Under mismatch (20 fixed-seed samples at tt, bench trim, 10 pF on IREF) the core current after the search
lies between -2.61% and +2.96%, and no search ends with fail. With the IREF pin open the search ends with fail at tt and
ss_cold (bench trim_iref_open). The startup bench runs pa_bias as a schematic alone.

The trim logic (rtl/pa_trim.sv) passes its self-checking testbench with no failure and no unknown output
after reset (RTL in Icarus). Through the stock OpenROAD flow at 100 MHz (``make flow``, routed) it has no
routing or antenna violation, and its worst slack with a 5% derate is 0.38 ns at the slow corner and
0.13 ns at the fast corner, both hold (setup has 4.77 and 5.39 ns).

Curves
======

.. figure:: sweep.png

   Output power, gain, PAE and supply current against available input power at tt, on the transistors
   with the drawn core extracted and on the real-number model fitted at tt (``make sweep``, data in
   ``doc/sweep.csv``).

.. figure:: trim.png

   Summed core current after the search at each corner and for the 20 mismatch samples at tt, against
   its target of 200 mA, from the last whole run (bench trim, drawn core extracted).

.. figure:: layout.png

   The drawn core (``layout/pa_core.tcl``).

Power-up order
==============

VDDD must come up with or before VDD. The level shifters in the bias block rest at code 0 and SENSE_EN low
while VDDD is absent, so a die whose VDD comes first idles at the DAC's lower end (about 0.6 times the
nominal core current) with the replica off, and takes the code on TRIM[7:0] once VDDD is up. The startup
bench holds VDDD at 0 with VDD up and finds the shifted code bits at most 69 mV and the shifted SENSE_EN
at most 24 mV over all four corners, against 1.8 V for a high bit (last whole run, schematic of pa_bias).
With both supplies ramped together the bias settles within 0.92 us.

After the supplies, reset the trim logic (rst_n low), then drive the trim pins.

Production test
===============

The search runs once per die at 27 C, with the SoC's trim logic in control of TRIM, SENSE_EN and CMP_CLK.

1. Power VDDD with or before VDD, and hold rst_n low.
2. Check the IREF pin. With 4 mA applied it sits near 1.40 V at tt, which is VDD less the drop across the
   reference's eight rppd units (about 97 ohm, within 10% over the resistor corners). With the pin or the
   source open it sits at VDD (1.80 V at tt, bench trim_iref_open), and the comparator then decides high on
   every bit.
3. Apply 4 mA to IREF, release rst_n and set search high.
4. Pulse start. The logic asserts SENSE_EN, waits for the bias to settle, tests one bit per comparator
   strobe from the MSB down, checks that the result brackets the reference, and drops SENSE_EN.
5. Wait for done, about 60 trim-clock cycles after start (0.6 us at 100 MHz).
6. Read the result, in parallel on code_out, fail and done, or serially: hold read_load high for at least
   3 clock cycles and drop it, read fail on read_data, then give nine read_shift pulses (each high and low
   for at least 3 cycles) and read done and code_out[7] to code_out[0] after each.
7. Reject the die if fail is high.
8. Store code_out in the fuses. In mission mode the SoC drives the stored code onto trim_in with search low.
   The code found at 27 C holds from -40 to 85 C, because the bias reference is temperature compensated.

The held result stays on code_out until the next search ends or reset, whatever search and trim_in do.

Real-number model
=================

``model/pa_model.sv`` is an envelope-domain model of the amplifier's gain, AM-AM compression and supply
current for the radio's chip simulations (``model/README.md`` has its ports, equations and table). Its
parameters come from block runs on the transistors at each corner: the driver into the interstage with the
cores' gates as their small-signal load, and one extracted core driven through its interstage transformer
into its share of the combiner, at the code that the chain's own search finds at 27 C. The combiner's
efficiency and each core's load come from the coupled-inductor analysis. Bench power fits the model and
checks its 1 dB point against the whole chain's at every corner, on the chain's own four levels.

The parameters of each corner are in ``model/pa_model_params.txt``, gathered from the last whole run's
power bench (``make model-table``). A chip simulation instantiates ``pa_model`` with the table's path and
the corner's name, or gives them as ``+pa_model_params`` and ``+pa_model_corner``, and drives ``vin`` with
the signed envelope at RFIN.

Its 1 dB point against the whole chain's, on the same four levels, from the whole run of aa57ed9:

========== =================== =================== ===========
Corner     Model (dBm)         Transistors (dBm)   Difference
========== =================== =================== ===========
tt         26.40               26.62               -0.22 dB
ss_hot     24.74               24.98               -0.24 dB
ss_cold    26.24               26.42               -0.18 dB
ff_cold    26.96               27.08               -0.12 dB
========== =================== =================== ===========

The fits follow the block runs within 0.05 dB rms for the driver and 0.09 dB rms for the core. The
remaining difference comes from the four cores, which share the compression unevenly in the chain while
the model holds four equal ones.

Over the eight-level sweep at tt (``doc/sweep.csv``) the model's gain follows the transistors' within
0.2 dB from -20 to 8 dBm in, and its supply current within 7%, higher in the middle of the range and lower
at the top.

The model does not cover:

- phase (AM-PM), memory, bandwidth and the gain ripple across the band, or the bias settling with the
  envelope;
- differences between the four cores, although the combiner loads the outer cores at 19.4 ohm and the
  inner ones at 18.1 ohm;
- a load other than 50 ohm, harmonics, noise and any path from RFOUT back to RFIN;
- a corner, supply, temperature or trim code other than the row's own, and drive beyond the block runs'
  range (10 dBm available at RFIN for the driver, 2 dB past it for the core).
