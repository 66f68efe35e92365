# anapowercombiner

A 2.45 GHz class-AB power amplifier hard macro for IHP SG13G2. A cascode differential driver feeds four
differential cascode cores through an interstage transformer, and a parallel-series combining transformer
(PSCT) sums their power into 50 ohm. The cores' quiescent current is trimmed once per die at 27 C: a scaled
replica of core 1 is compared with a tester reference current, and a successive-approximation controller
steps an 8-bit current DAC in every core's bias mirror, and in the driver's, until the comparator flips.
The bias reference is temperature compensated, so the code found at 27 C holds from -40 to 85 C.

```
 RFIN --[balun]--[pa_driver]--[interstage]--+--[pa_core 1]--P1 \
 50 ohm           class AB     4 secondaries +--[pa_core 2]--P2  } PSCT: P1,P2 on S1, P3,P4 on S2
                  cascode      CT = VG1..4   +--[pa_core 3]--P3  }
                                             +--[pa_core 4]--P4 /  S1 + S2 --> RFOUT 50 ohm
 [pa_bias] --IB1..4, code--> each core's DAC and bias diode; VBD --> balun centre tap
 core 1 VG --> [pa_replica] --VREP, VREF--> [pa_comparator] --CMP_OUT--> [pa_trim] --TRIM[7:0]-->
                  ^ IREF (tester, 4 mA)           ^ CMP_CLK <-------------------+
```

| Block | File |
|---|---|
| Driver, class-AB cascode | ip/pa_driver.spice |
| Core with bias diode and 8-bit DAC | ip/pa_core.spice |
| Bias reference, driver DAC, level shifters | ip/pa_bias.spice |
| Replica of one core | ip/pa_replica.spice |
| Comparator | ip/pa_comparator.spice |
| Balun, interstage, PSCT | ip/pa_coils.spice |
| Analog top level | ip/pa_top.spice |
| SAR trim controller with the result hold and serial readout | rtl/pa_trim.sv |
| Drawn core, Magic script | layout/pa_core.tcl |
| Real-number model | model/pa_model.sv |
| Trim logic through the stock OpenROAD flow | flow/run.tcl, flow/config.mk |

Every block is transistors of the kit (sg13_hv MOS, rppd and rsil resistors, cap_cmim capacitors). The
coils are lumped coupled inductors. The core (its 100 input and 100 cascode unit cells, bias and dump
diodes, DAC and decoupling) is drawn by `layout/pa_core.tcl` from the kit's Magic device generators, and
its extraction, with identical fingers merged into `m` by `layout/merge.tcl`, stands in all four core
positions in every bench of `signoff/pa.toml`. The driver, bias, replica and comparator are schematics,
with each RF device written as its drawn fingers. `signoff/pa_core.toml` judges the drawn core alone:
DRC, LVS and its own 1 dB point.

![Drawn core](doc/layout.png)

## Results

All figures come from the last whole run, `.ci/run` on a clean clone of revision ae0c809 with an empty
HOME. Every bench of `signoff/pa.toml` simulates the drawn core's merged extraction in all four core
positions, with the straps and leads of the drawn core as stated wire estimates in pa_top. The driver,
bias, replica and comparator are schematics. The benches that need a trimmed die (power and S-parameters)
search at 27 C on their corner's process, passives and supply first, and then work at the corner's
temperature with that code. The margin is the figure's distance from its limit.

| Row (bench) | tt | ss_hot | ss_cold | ff_cold | Limit | Least margin |
|---|---|---|---|---|---|---|
| Output 1 dB point (power) | 26.47 dBm | 24.46 dBm | 26.02 dBm | 27.50 dBm | at least 24 dBm | 0.46 dB (ss_hot) |
| PAE at the 1 dB point (power) | 31.4% | 25.9% | 32.2% | 33.8% | at least 20% | 5.9 points (ss_hot) |
| PAE at typical, stretch (power) | 31.4% | | | | at least 30% | 1.4 points |
| Least gain, 2.4 to 2.48 GHz (sparam) | 21.51 dB | 19.13 dB | 23.53 dB | 24.21 dB | at least 18 dB | 1.13 dB (ss_hot) |
| Gain ripple (sparam) | 0.56 dB | 0.36 dB | 0.61 dB | 0.59 dB | at most 1 dB | 0.39 dB (ss_cold) |
| Least mu, 1 to 7.5 GHz (sparam) | 1.036 | 1.047 | 1.045 | 1.026 | above 1 | 0.026 (ff_cold) |
| Gain at 2.45 GHz after the die's own trim (system) | 22.02 dB | 19.24 dB | 23.71 dB | 24.70 dB | at least 18 dB | 1.24 dB (ss_hot) |
| Quiescent supply current (system) | 254.5 mA | | | | at most 310 mA at tt | 55.5 mA |
| Core current after trim (trim) | +0.01% | -0.02% | +0.21% | +0.39% | within 5% | 4.61 points (ff_cold) |
| Core current after trim, 20 mismatch samples at tt (trim) | -1.60% to +2.82% | | | | within 5% | 2.18 points |
| Codes left to either end (trim) | 79 | 115 | 115 | 38 | at least 1 | 37 (ff_cold) |
| Core current before trim (trim) | -3.1% | -28.0% | -22.5% | +24.7% | printed | |
| Bias settled after the supply ramp (startup) | 0.89 us | 0.91 us | 0.92 us | 0.89 us | at most 10 us | 9.08 us (ss_cold) |
| Ring left ten cycles after a kick (oddmode) | 0.123 | 0.059 | 0.058 | 0.135 | at most 0.5 | 0.365 (ff_cold) |
| Search with IREF open ends with fail (trim_iref_open) | fail | | fail | | fail raised | |

The drawn core alone (`signoff/pa_core.toml`, same run) ends SIGNOFF PASS: zero DRC errors in the kit's
decks, an LVS match, its planted layout fault caught, and its own 1 dB point at code 78 into 19 ohm of
23.06 dBm at tt, 21.65 at ss_hot, 22.69 at ss_cold and 24.08 at ff_cold (row core_p1db, at least 19 dBm).
The trim logic's testbench has 0 failures and 0 unknown outputs after reset, and the planted replica fault
(seven sense units against eight) is caught by row iq_trimmed.

The 1 dB point at ss_hot is 0.46 dB over the specification but 0.04 dB short of the plan's budget of
24.5 dBm. The power bench also prints each stage's gain at the chain's own levels: at ss_hot the balun and
the interstage stay within 0.3 dB to the top level, the driver compresses by 0.6 dB at 6 dBm in, and the
cores set the 1 dB point. Mu stays just above 1 by construction: the amplifier's reverse gain is near
1e-4, so mu is close to 1/|S22|, and its margin is the output network's loss.

The core current before trim is read 20 to 38 ns after power-up at the nominal code, and with the drawn
core in place the bias has not settled by then. At ss_hot it reads -28.0%, while a copy of the trim bench
with the search started at 240 ns reads -15.9% at 200 to 238 ns (`signoff sim`, drawn core). The printed
spread before trim is therefore too wide at the ss corners until the window moves, which is listed in
`signoff/pending`. The search itself starts later and converges at every corner.

The combiner analysis (bench combiner, tt, not a row) loads cores 1 and 4 with 19.41 ohm and cores 2 and
3 with 18.14 ohm differential, for a combiner efficiency of 77.6% (1.10 dB of loss), against a minimum
insertion loss of 1.06 dB from equation 23 of the PSCT paper cited below. At their own drains, behind the
leads, the cores see 23 to 25 ohm.

The crossings of the specification's ranges (`make crossings`, `doc/crossings.rst`) hold every trim,
start-up and odd-mode row, but the small-signal chain misses its band where the passives cross the
transistors: 17.17 dB of least gain and 1.88 dB of ripple at ss transistors with bcs passives, and 1.21
and 1.27 dB of ripple at two other crossings. They are listed in `signoff/pending`.

## Use

    make          # trim logic, then the whole circuit at tt: it trims itself and amplifies
    make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/
    make layout   # the drawn core, build/layout/pa_core.gds (never committed)
    make extraction   # its merged extraction, which the benches simulate
    make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
    make sweep    # eight-level sweep at tt on the transistors and on the model, into doc/ (outside CI)
    make model    # the real-number model's sweep top, build/model/pa_model_sweep.vvp
    make flow     # the trim logic through the stock OpenROAD flow, timed at its slow and fast corners

`make` prints the code the search settled on, the summed core current before and after the search, the
quiescent supply current and the gain at 2.45 GHz, from one transient of bench `system`.

The project needs these tools, as installed on the chip image: ngspice with d_cosim, Icarus Verilog, Tcl,
Python 3 with numpy and the klayout module (and matplotlib for `make sweep`), Magic, netgen, KLayout,
Yosys, OpenROAD with OpenSTA and its stock flow under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command. `signoff`
judges every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

`make unit` runs the tests of the project's own measurements: the PSCT's minimum insertion loss and least
coupling eigenvalue (`meas/psct.py`), the DFT, settling, level shift and 1 dB point of the power bench
(`meas/power.tcl`, with each stage's gain and the supply's ring), the stability factor and gain of the
S-parameter bench (`meas/sparam.tcl`), the odd-mode ring-down (`meas/ringdown.tcl`) and the merge of the
extracted netlist (`layout/merge.tcl`), the Rapp fits of the model bench (`meas/rapp.tcl`), and the
real-number model's known answers and refused parameter tables (`tests/model/`).
`make logic` runs the self-checking trim-logic testbench with its reset test.

## Continuous integration

`.ci/run` installs what it uses, prints `signoff/pending` and runs `make test`.

`.ci/run` on a clean clone of ae0c809 with an empty HOME, on 8 cores, took 30.2 minutes of wall time and
158 CPU-minutes, and ended SIGNOFF OPEN for `signoff/pa.toml` (18 of 22 rows met, the four others not built
yet and on the pending list) and SIGNOFF PASS for `signoff/pa_core.toml`. For 25 of those minutes a
two-run crossings job shared the machine, so the wall time is above what CI alone takes, but the 30-minute
aim is not shown to be met and stands in `signoff/pending`.

Time of each run in that CI run, single-threaded ngspice, with 8 to 10 runs sharing the 8 cores (power and
sparam print their own CPU seconds; the others are wall time of the run and so read high):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim | 160 s | 157 s | 176 s | 207 s |
| trim, one of the 20 mismatch samples at tt | 176 to 192 s | | | |
| trim_iref_open | 173 s | | 190 s | |
| system | 305 s | 276 s | 328 s | 326 s |
| power (27 C search, then one or two four-level runs) | 372 s CPU, 1 run | 343 s CPU, 1 run | 674 s CPU, 2 runs | 714 s CPU, 2 runs |
| sparam (27 C search, then S-parameters) | 133 s CPU | 141 s CPU | 135 s CPU | 143 s CPU |
| startup | 16 s | | | |
| oddmode | 199 s | 199 s | 223 s | 215 s |
| pa_core: DRC, LVS, extraction, bench core at four corners | 5.2 min in all | | | |

`make` runs the system deck at tt, which took 218 CPU-seconds alone on the drawn core (run by `signoff
sim`), over the 3 CPU-minutes aimed at, and is listed in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and covering runs.
- `doc/design_notes.rst`: design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the specification's ranges.

The PSCT's minimum insertion loss follows equation 23 of "Design of RF Power Amplifiers using
Parallel-Series Power Combining Transformers" (section EM-Simulation of the Proposed Transformer).
