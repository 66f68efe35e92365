Model block: one extracted core into its share of the combiner, driven through its interstage transformer

.include $ROOT/ip/pa_coils.spice
.include $ROOT/ip/pa_top.spice

* trim code, the core's load at its combiner port in parallel form, the source's series impedance and
* the EMF of each level (differential, volts peak), set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=1
.param rload=19 lfeed=2n rfeed=0.53 cload=0.1p
.param rsource=100 lsource=1n csource=1n
.param emf0=0.01 emf1=0.1 emf2=0.2 emf3=0.3 emf4=0.4 emf5=0.5 emf6=0.6
.param f0=2.45g period={1 / f0} level={20 * period}

.include model_core_die.spice

* source: the driver's share of the primary network
* With four like cores in phase, each transformer sees the driver, its drain capacitor and its damping
* resistor at four times their impedance, which the script puts in series with the EMF.
Venvelope envelope 0 PWL(0 {emf0} {level} {emf0} {level + 1e-11} {emf1} {2 * level} {emf1}
+ {2 * level + 1e-11} {emf2} {3 * level} {emf2} {3 * level + 1e-11} {emf3} {4 * level} {emf3}
+ {4 * level + 1e-11} {emf4} {5 * level} {emf4} {5 * level + 1e-11} {emf5} {6 * level} {emf5}
+ {6 * level + 1e-11} {emf6} {7 * level} {emf6})
Bemfp emfp vdd V = 0.5 * v(envelope) * sin(2 * pi * f0 * time)
Bemfn emfn vdd V = -0.5 * v(envelope) * sin(2 * pi * f0 * time)
Rsourcep emfp sp1 {rsource / 2}
Lsourcep sp1 sp2 {lsource / 2}
Csourcep sp2 dp {2 * csource}
Rsourcen emfn sn1 {rsource / 2}
Lsourcen sn1 sn2 {lsource / 2}
Csourcen sn2 dn {2 * csource}

* Trapezoidal integration at 8 ps, because gear damps the carrier, at half of gear's CPU at 4 ps. The
* model's 1 dB point moved by 0.004 dB (ss_hot).
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(envelope) v(i1p) v(i1n) v(o1p) v(o1n) vcore#branch
tran 8p 57.15n 0 8p
let emf = v(envelope)
let gate = v(i1p) - v(i1n)
let drain = v(o1p) - v(o1n)
let icore = -vcore#branch
set wr_singlescale
set wr_vecnames
wrdata model_core.txt emf gate drain icore
.endc
.end
