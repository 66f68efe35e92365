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

Every block is transistors of the kit (sg13_hv MOS, rppd and rsil resistors, cap_cmim capacitors) with
estimated wire loads. The coils are lumped coupled inductors. Nothing is drawn yet.

## Results

All figures come from the schematic. The run that made each is named beside it. Rows not met yet, and the
parts not built yet, are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Gain at 2.45 GHz after the die's own trim, tt | 27.0 dB | at least 18 dB | bench system, tt, schematic |
| Same, worst corner | 22.5 dB (ss_hot) | at least 18 dB | bench system, all corners, schematic |
| Trim code found, tt | 248 (nominal 78) | | bench trim, tt, schematic |
| Core current after trim, tt | +83% of target | within 5% | bench trim, tt, schematic (unmet) |
| Quiescent supply current, tt | 451 mA | at most 310 mA | bench system, tt, schematic (unmet) |
| Bias settled after the supply ramp | 0.92 us worst (ss_cold) | at most 10 us | bench startup, all corners, schematic |
| Trim-logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | bench logic (Icarus) |
| Least small-signal gain, code 78, tt | 20.0 dB | at least 18 dB | S-parameter deck at a fixed code, tt, schematic |
| Least mu from 1 to 7.5 GHz, code 78, tt | 1.107 | above 1 | S-parameter deck at a fixed code, tt, schematic |

The trim ends near full scale because the core DAC settles too slowly for the search (see
`doc/design_notes.rst`), so the die runs over-biased and its gain is high. The power and S-parameter
benches gave no value in the last whole run (see `signoff/pending`).

## Use

    make          # trim logic, then the whole circuit at tt: it trims itself and amplifies
    make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/

`make` prints the code the search settled on, the summed core current before and after the search, the
quiescent supply current and the gain at 2.45 GHz, from one transient of bench `system`.

The project needs these tools, as installed on the chip image: ngspice with d_cosim, Icarus Verilog, Tcl,
Python 3 with numpy, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff`
judges every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

`make unit` runs the tests of the project's own measurements: the PSCT's minimum insertion loss and least
coupling eigenvalue (`meas/psct.py`), the DFT, settling and 1 dB point of the power bench
(`meas/power.tcl`), and the stability factor and gain of the S-parameter bench (`meas/sparam.tcl`).
`make logic` runs the self-checking trim-logic testbench with its reset test.

## Continuous integration

`.ci/run` installs what it uses, prints `signoff/pending` and runs `make test`.

The last whole `signoff run signoff/pa.toml -j 5` took 37.5 minutes of wall time and 146 minutes of CPU
time on 8 cores, and ended SIGNOFF FAIL before `signoff/pending` listed its failing rows. `.ci/run` has not
yet been run whole on a clean clone with this pending list.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and covering runs.
- `doc/design_notes.rst`: design failures met on the way, with their causes and fixes.

The PSCT's minimum insertion loss follows equation 23 of "Design of RF Power Amplifiers using
Parallel-Series Power Combining Transformers" (section EM-Simulation of the Proposed Transformer).
