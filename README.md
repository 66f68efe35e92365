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
| SAR trim controller | rtl/pa_trim.sv |
| Drawn core, Magic script | layout/pa_core.tcl |

Every block is transistors of the kit (sg13_hv MOS, rppd and rsil resistors, cap_cmim capacitors). The
coils are lumped coupled inductors. The core (its 100 input and 100 cascode unit cells, bias and dump
diodes, DAC and decoupling) is drawn by `layout/pa_core.tcl` from the kit's Magic device generators, and
its extraction, with identical fingers merged into `m` by `layout/merge.tcl`, stands in all four core
positions in every bench of `signoff/pa.toml`. The driver, bias, replica and comparator are schematics,
with each RF device written as its drawn fingers. `signoff/pa_core.toml` judges the drawn core alone:
DRC, LVS and its own 1 dB point.

![Drawn core](doc/layout.png)

## Results

All figures come from the schematic, through `signoff sim` of one bench at one corner on this revision.
The benches that need a trimmed die (power and S-parameters) search at 27 C on their corner's process,
passives and supply first, and then work at the corner's temperature with that code. Rows not met yet, and
the parts not built yet, are listed in `signoff/pending`, which CI prints. The margin is the figure's
distance from its limit, negative where the row is missed.

| Row | tt | ss_hot | ss_cold | ff_cold | Limit | Least margin |
|---|---|---|---|---|---|---|
| Gain at 2.45 GHz after the die's own trim (bench system) | 20.29 dB | 18.41 dB | 27.28 dB | 22.65 dB | at least 18 dB | 0.41 dB (ss_hot) |
| Quiescent supply current (bench system) | 256.0 mA | 266.0 mA | 394.2 mA | 260.7 mA | at most 310 mA at tt | 54.0 mA (tt) |
| Trim code found at the corner (bench trim) | 79 | 128 | 255, fail | 38 | | |
| Core current before trim (bench trim) | -0.75% | -18.5% | -16.4% | +24.9% | printed | |
| Core current after trim (bench trim) | +0.02% | +5.61% | +60.7% | +0.39% | within 5% | -55.7% (ss_cold, unmet) |
| Codes left to either end (bench trim) | 79 | 127 | 0 | 38 | at least 1 | -1 (ss_cold, unmet) |
| Least gain, 2.4 to 2.48 GHz (bench sparam) | 20.04 dB | 21.00 dB | 25.04 dB | 22.53 dB | at least 18 dB | 2.04 dB (tt) |
| Gain ripple (bench sparam) | 0.28 dB | 0.20 dB | 0.76 dB | 0.33 dB | at most 1 dB | 0.24 dB (ss_cold) |
| Least mu, 1 to 7.5 GHz (bench sparam) | 1.107 | 1.114 | 1.101 | 1.094 | above 1 | 0.094 (ff_cold) |
| Output 1 dB point (bench power) | 21.33 dBm | 19.20 dBm | 21.96 dBm | 22.18 dBm | at least 24 dBm | -4.80 dB (ss_hot, unmet) |
| PAE at the 1 dB point (bench power) | 14.8% | 10.5% | 16.7% | 15.7% | at least 20% | -9.5 points (ss_hot, unmet) |
| Worst settling of a power level (bench power) | 0.79% | 0.55% | 0.55% | 0.37% | at most 0.5% | -0.29 points (tt, bench stops) |
| Bias settled after the supply ramp (bench startup) | 0.89 us | 0.91 us | 0.92 us | 0.89 us | at most 10 us | 9.08 us (ss_cold) |

The 27 C search of the power and S-parameter benches settles on code 79 at tt and 39 at ff_cold, as the
trim bench does, but on code 192 on the ss process (262 mA in the cores at 27 C, +31%), so their ss_hot
and ss_cold figures are those of an over-biased die. The gain and stability rows are met there for that
reason, and hold no margin for a correct trim. The power bench printed its 1 dB point and PAE at tt, ss_hot
and ss_cold before its settling check stopped it, so those rows have no value in a sign-off run.

Under mismatch (20 fixed-seed samples at tt, bench trim) the core current after trim lies between -6.21%
and +5.31% of its target, with 3 samples outside 5%. The trim logic's testbench has 0 failures and 0
unknown outputs after reset (bench logic, Icarus).

The combiner analysis (bench combiner, tt) loads cores 1 and 4 with 19.41 ohm and cores 2 and 3 with
18.15 ohm differential, for a combiner efficiency of 77.6% (1.10 dB of loss), against a minimum insertion
loss of 1.06 dB from equation 23 of the PSCT paper cited below.

## Use

    make          # trim logic, then the whole circuit at tt: it trims itself and amplifies
    make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/
    make layout   # the drawn core, build/layout/pa_core.gds (never committed)
    make extraction   # its merged extraction, which the benches simulate
    make crossings    # each block's shortest bench at the crossings of the ranges, outside CI

`make` prints the code the search settled on, the summed core current before and after the search, the
quiescent supply current and the gain at 2.45 GHz, from one transient of bench `system`.

The project needs these tools, as installed on the chip image: ngspice with d_cosim, Icarus Verilog, Tcl,
Python 3 with numpy and the klayout module, Magic, netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command. `signoff`
judges every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

`make unit` runs the tests of the project's own measurements: the PSCT's minimum insertion loss and least
coupling eigenvalue (`meas/psct.py`), the DFT, settling, level shift and 1 dB point of the power bench
(`meas/power.tcl`, with each stage's gain and the supply's ring), the stability factor and gain of the
S-parameter bench (`meas/sparam.tcl`), the odd-mode ring-down (`meas/ringdown.tcl`) and the merge of the
extracted netlist (`layout/merge.tcl`).
`make logic` runs the self-checking trim-logic testbench with its reset test.

## Continuous integration

`.ci/run` installs what it uses, prints `signoff/pending` and runs `make test`.

CPU time of each bench on this revision, single-threaded ngspice with KLU (`signoff sim`, schematic):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim | 76 s | 75 s | 75 s | 87 s |
| trim, 20 mismatch samples at tt | 27.8 min in all | | | |
| system | 116 s | 114 s | 113 s | 131 s |
| power (27 C search, then 1 to 3 four-level runs) | 206 s, 1 run | 334 s, 2 runs | 507 s, 3 runs | 239 s, 1 run |
| sparam (27 C search, then S-parameters) | 105 s | 79 s | 79 s | 84 s |
| startup | 16 s | | | |

`.ci/run` in a clean clone with an empty HOME, on 8 cores, took 9.6 minutes of wall time and 69
CPU-minutes, and ended SIGNOFF OPEN with 9 of the 18 rows passed and every failing row on the pending
list. The last whole run before the arrays became one instance with `m` and the solver became KLU took
42 minutes and 184 CPU-minutes, most of it an S-parameter run that hung until its time-out.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and covering runs.
- `doc/design_notes.rst`: design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the specification's ranges.

The PSCT's minimum insertion loss follows equation 23 of "Design of RF Power Amplifiers using
Parallel-Series Power Combining Transformers" (section EM-Simulation of the Proposed Transformer).
