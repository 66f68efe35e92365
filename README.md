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
| Balun, interstage, PSCT with its centre-tap traps | ip/pa_coils.spice |
| Analog top level | ip/pa_top.spice |
| SAR trim controller with the result hold and serial readout | rtl/pa_trim.sv |
| Drawn core, Magic script | layout/pa_core.tcl |
| Real-number model | model/pa_model.sv |
| Trim logic through the stock OpenROAD flow | flow/run.tcl, flow/config.mk |

Every block is transistors of the kit (sg13_hv MOS, rppd and rsil resistors, cap_cmim capacitors). The
coils are lumped coupled inductors. The core (its 100 input and 100 cascode unit cells, bias and dump
diodes, DAC and decoupling) is drawn by `layout/pa_core.tcl` from the kit's Magic device generators, and
its extraction, with the fingers of each device merged into `m` by `layout/merge.tcl` (edge fingers with
their junctions averaged, so each device keeps the total drawn), stands in all four core
positions in every bench of `signoff/pa.toml`. The driver, bias, replica and comparator are schematics,
with each RF device written as its drawn fingers. `signoff/pa_core.toml` judges the drawn core alone:
DRC, LVS and its own 1 dB point.

![Drawn core](doc/layout.png)

## Results

All figures come from the last whole run, `.ci/run` on a clean clone of revision aa57ed9 with an empty HOME.
Both configurations ended SIGNOFF PASS: `signoff/pa_core.toml` with the drawn core DRC and LVS clean, and
`signoff/pa.toml` with every row met at every corner and under mismatch, and its three planted faults
caught. The crossings and CI's cost, rows of the project's own, stand unmet in `signoff/pending`. Every bench of `signoff/pa.toml`
simulates the drawn core's merged extraction in all four core positions, with the straps, leads and source
trunks of the drawn core as stated wire estimates in pa_top. The driver, bias, replica and comparator are
schematics. The benches that need a trimmed die (power, S-parameters and stress) search at 27 C on their
corner's process, passives and supply first, and then work at the corner's temperature with that code. Every
search sees the tester's 4 mA source with 100 kohm and 10 pF on IREF. The margin is the figure's distance
from its limit.

| Row (bench) | tt | ss_hot | ss_cold | ff_cold | Limit | Least margin |
|---|---|---|---|---|---|---|
| Output 1 dB point (power) | 26.62 dBm | 24.98 dBm | 26.42 dBm | 27.08 dBm | at least 24 dBm | 0.98 dB (ss_hot) |
| PAE at the 1 dB point (power) | 32.9% | 28.6% | 35.1% | 33.1% | at least 20% | 8.6 points (ss_hot) |
| PAE at typical, stretch (power) | 32.9% | | | | at least 30% | 2.9 points |
| Least gain, 2.4 to 2.48 GHz (sparam) | 21.58 dB | 19.19 dB | 23.57 dB | 24.29 dB | at least 18 dB | 1.19 dB (ss_hot) |
| Gain ripple (sparam) | 0.55 dB | 0.36 dB | 0.61 dB | 0.59 dB | at most 1 dB | 0.39 dB (ss_cold) |
| Least mu, 1 to 7.5 GHz (sparam) | 1.036 | 1.047 | 1.045 | 1.026 | above 1 | 0.026 (ff_cold) |
| Gain at 2.45 GHz after the die's own trim (system) | 22.09 dB | 19.29 dB | 23.73 dB | 24.70 dB | at least 18 dB | 1.29 dB (ss_hot) |
| Quiescent supply current (system) | 257.1 mA | | | | at most 310 mA at tt | 52.9 mA |
| Core current after trim (trim) | +0.49% | +0.40% | +0.64% | +0.37% | within 5% | 4.36 points (ss_cold) |
| Core current after trim, 20 mismatch samples at tt (trim) | -2.61% to +2.96% | | | | within 5% | 2.04 points |
| Codes left to either end (trim) | 80 | 116 | 116 | 38 | at least 1 | 37 (ff_cold) |
| Core current before trim (trim) | -0.50% | -15.88% | -15.77% | +24.77% | printed | |
| Bias settled after the supply ramp (startup) | 0.89 us | 0.91 us | 0.92 us | 0.89 us | at most 10 us | 9.08 us (ss_cold) |
| Model's 1 dB point less the transistors' (power) | -0.22 dB | -0.24 dB | -0.18 dB | -0.12 dB | within 0.5 dB | 0.26 dB (ss_hot) |
| Trim-logic testbench failures, unknown outputs after reset (logic) | 0, 0 | | | | 0, 0 | |
| Routing and antenna violations of the trim logic (flow) | 0 | | | | 0 | |
| Worst slack with a 5% derate, slow and fast (flow) | 0.38 ns, 0.13 ns | | | | at least 0 | 0.13 ns (fast, hold) |
| Ring left ten cycles after a kick (oddmode) | 0.295 | 0.332 | 0.331 | 0.429 | at most 0.5 | 0.071 (ff_cold) |
| Search with IREF open ends with fail (trim_iref_open) | fail | | fail | | fail raised | |
| Largest Vds, Vgs, Vgd of any RF device, 10 dBm in, 50 ohm (stress) | 2.51 V | 2.26 V | 2.68 V | 2.77 V | at most 3.0 V | 0.23 V (ff_cold, driver cascode) |
| The same on the VSWR 3:1 circle, worst of four loads (stress_vswr) | | | | 2.83 V | at most 3.0 V | 0.17 V (150 ohm, core cascode) |
| Driver cascode Vds on the VSWR 3:1 circle (stress_vswr) | | | | 2.81 V | at most 3.0 V | 0.19 V |
| Largest line off the harmonics on the circle (stress_vswr) | | | | -42.6 dBc | at most -40 dBc | 2.6 dB |

The odd-mode rings rose at tt and ss_cold when the combiner's centre taps gained their second-harmonic
traps (0.205 and 0.127 before, 0.396 and 0.441 with the traps' feeds undamped): the kick that drives both
drains of a core together rings against the trap's feed line. Each feed now has 27 ohm across it, which
also lets every mismatch sample's search finish, and lifts the core cascode on the VSWR circle from 2.65
to 2.83 V (design notes, the second harmonic at the centre taps).

The comparator reads the replica's two Kelvin taps, each about 1 kohm of rppd into 2 pF of MIM, so its
kickback meets the same on-chip RC at both inputs, and the tester's capacitance on IREF sits behind one
of the taps. When the reference input sat on the pin itself, 10 pF there ended the search 7 to 13 codes
low (7.6% low at ff_cold). The
27 C search now ends on the same code with 0 to 300 pF on the pin at tt, ss and ff (`make iref-pin` at
aa57ed9, drawn core extracted). With 1000 pF it ended one code low with fail raised at ss, because the pin
then follows the die's VDD with a time constant near 100 ns (design notes, the comparator's kickback
against the tester's IREF capacitance).

The planted faults are caught by their rows at every corner: one of the interstage's four primary to secondary
couplings written with its sign reversed drops the least gain to 11.5 to 17.2 dB (row gain), the replica's
sense resistor with seven units against eight trims the cores 11.9 to 12.4% low (row iq_trimmed), and the
serial readout taken one bit off loses four frames in the logic testbench (row logic_bench). The coupling
fault is the one that moves a figure of the model: at tt the power bench then fits the driver's gain at 0.90
where the design gives 1.95, 6.8 dB less, and its chain no longer settles (`signoff sim` of bench power at tt
with the patch applied, db70a98, drawn core). The drawn core alone (`signoff/pa_core.toml`, in the whole run)
has its own 1 dB point at code 78 into 19 ohm of 23.05 dBm at tt, 21.65 at ss_hot, 22.68 at ss_cold and 24.06
at ff_cold (row core_p1db, at least 19 dBm), and its planted layout fault is caught.

The 1 dB point at ss_hot is 0.98 dB over the specification. It rose from 24.33 dBm when the combiner's
centre taps gained their second-harmonic traps, which also lifted the PAE there from 25.4 to 29.2%, and
damping the traps' feeds took 0.12 dB and 0.5 points of that back. The search at 27 C now ends on code
120 for ss_hot, against 119 in the whole run of 3fb912d, and the point lies 0.05 dB lower. The power bench
starts from 3, 5 and 7 dBm at every corner, and one run brackets the 1 dB point (its input lies between
3.2 and 6.4 dBm). Mu stays just above 1 by construction: the amplifier's reverse gain
is near 1e-4, so mu is close to 1/|S22|, and its margin is the output network's loss.

The real-number model (`model/pa_model.sv`, parameters per corner in `model/pa_model_params.txt`) is fitted
by the power bench at each corner from two block runs on the transistors, and its 1 dB point lies within
0.24 dB of the whole chain's on the chain's own four levels. Over the eight-level sweep at tt (`make sweep`, `doc/sweep.csv`, recorded at d92db9d, before the
combiner's centre-tap traps) its gain follows the transistors' within 0.2 dB and its supply current within 7%.
`model/pa_model_params.txt` comes from the whole run of aa57ed9 (`make model-table`).

![Sweep at tt](doc/sweep.png)

The combiner analysis loads cores 1 and 4 with 19.41 ohm and cores 2 and 3 with 18.14 ohm differential, for
a combiner efficiency of 77.6% (1.10 dB of loss), against a minimum insertion loss of 1.06 dB from equation
23 of the PSCT paper cited below (bench combiner at tt, in the whole run of ae0c809; signoff no longer runs
it, since no row uses it, and the power bench's model fit makes the same analysis at every corner, with 77.6% each).

The crossings of the specification's ranges (`make crossings`, `doc/crossings.rst`) hold every trim,
start-up and odd-mode row, but the small-signal chain misses its band where the passives cross the
transistors: 17.17 dB of least gain and 1.88 dB of ripple at ss transistors with bcs passives, and 1.21
and 1.27 dB of ripple at two other crossings. They are listed in `signoff/pending`. A retune with a driver
twice as wide held every crossing but cost the input match and the model's agreement at ff_cold, so it
was taken back (`doc/design_notes.rst`, the band at the crossings).

Every RF device stays inside the kit's 3.0 V for Vds, Vgs and Vgd at 10 dBm of drive at every corner, and
at ff_cold on the VSWR 3:1 circle (benches stress and stress_vswr). A second-harmonic trap at each
primary's centre tap holds the core cascodes there: into 150 ohm they see 2.83 V, where they saw 4.71 V
before. The datasheet's absolute maximum ratings give every figure.

`doc/datasheet.rst` is the datasheet for the SoC team and the test floor: pins, operating conditions,
characteristics at each corner, the power-up order and the production test.

## Use

    make          # trim logic, then the whole circuit at tt: it trims itself and amplifies
    make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/
    make layout   # the drawn core, build/layout/pa_core.gds (never committed)
    make extraction   # its merged extraction, which the benches simulate
    make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
    make sweep    # eight-level sweep at tt on the transistors and on the model, into doc/ (outside CI)
    make model    # the real-number model's sweep top, build/model/pa_model_sweep.vvp
    make flow     # the trim logic through the stock OpenROAD flow, timed at its slow and fast corners
    make model-table  # model/pa_model_params.txt from the last whole run's power bench
    make iref-pin     # the 27 C search with 0 to 1000 pF on IREF at tt, ss and ff (outside CI)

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
extracted netlist (`layout/merge.tcl`), the Rapp fits of the model (`meas/rapp.tcl`), the peak
terminal voltages and the output's spurious lines of the stress benches (`meas/stress.tcl`), and the
real-number model's known answers and refused parameter tables (`tests/model/`).
`make logic` runs the self-checking trim-logic testbench with its reset test.

## Continuous integration

`.ci/run` installs what it uses, prints `signoff/pending` and runs `make test`, which runs the unit tests and
then both configurations side by side.

`.ci/run` on a clean clone of aa57ed9 with an empty HOME, on 8 cores with nothing else running, took 15.5
minutes of wall time and 78 CPU-minutes (user time of the whole run). This machine ran the same decks about
2.4 times faster than the one of the run of 3fb912d (35.1 minutes and 199 CPU-minutes there): bench trim at tt
took 53 s against 128, and stress at ss_hot 92 CPU-seconds against 212. The model's agreement is now printed
by the power bench, which fits the model from its block runs on the chain's own levels, so the separate model
bench and its four searches and chain runs are gone. The slowest machine seen runs about 5 times slower than
this one, and every command bench's time-out holds three times its run here times 5. Against the 60
CPU-minutes that CI must keep on the machine of 3fb912d, about 25 on this one, the suite is still about three
times too costly, and 51 trim searches are the floor of it, so that target stands unmet in `signoff/pending`
(row ci_cost, design notes, the cost of CI against its 60 CPU-minutes). `.ci/run` on a clean clone of dbfed7a,
whose one change to code since aa57ed9 lets the power bench fit the model where the chain's analysis fails,
ended SIGNOFF PASS on both configurations with every figure the same, in 15.5 minutes and 78 CPU-minutes. The
replica's tap comment is reworded after it.

Time of each run in that CI run, single-threaded ngspice, with up to 8 runs sharing the 8 cores. The
command benches print their own CPU seconds; the others are the wall time of the run.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim | 53 s | 49 s | 58 s | 60 s |
| trim, one of the 20 mismatch samples at tt | 52 to 59 s | | | |
| trim_iref_open | 28 s | | 28 s | |
| system | 89 s | 86 s | 94 s | 96 s |
| power (27 C search, one four-level run, the model's block runs and fits) | 196 s CPU | 190 s CPU | 199 s CPU | 201 s CPU |
| sparam (27 C search, then S-parameters) | 65 s CPU | 58 s CPU | 57 s CPU | 64 s CPU |
| stress (27 C search, then 10 dBm into 50 ohm) | 88 s CPU | 92 s CPU | 94 s CPU | 98 s CPU |
| stress_vswr (27 C search, then four loads) | | | | 246 s CPU |
| startup | 12 s | 12 s | 13 s | 13 s |
| oddmode | 80 s | 76 s | 78 s | 93 s |
| logic | under 1 s | | | |
| flow (synthesis to routing, then two timing sessions) | 109 s | | | |
| faults: interstage coupling (sparam at four corners), replica sense (trim at four corners), readout (logic) | 157 s in all | | | |

`make` runs the system deck at tt, which took 124 CPU-seconds on the drawn core at db70a98 (`signoff sim`,
user and system time, on the machine of the whole run above), within the 3 CPU-minutes aimed at.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes and covering runs.
- `doc/design_notes.rst`: design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the specification's ranges.
- `doc/datasheet.rst`: the datasheet, with the power-up order and the production test.
- `model/README.md`: the real-number model's ports, equations and parameter table.

The PSCT's minimum insertion loss follows equation 23 of "Design of RF Power Amplifiers using
Parallel-Series Power Combining Transformers" (section EM-Simulation of the Proposed Transformer).
