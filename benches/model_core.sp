Model block: one extracted core into its share of the combiner, driven through its interstage transformer

.include $ROOT/ip/pa_coils.spice
.include $ROOT/ip/pa_top.spice

* trim code, the core's load at its combiner port in parallel form, the source's series impedance and
* the EMF of each level (differential, volts peak), set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=1
.param rload=19 lfeed=2n rfeed=0.53 cload=0.1p
.param rsource=100 lsource=1n csource=1n
.param emf0=0.01 emf1=0.1 emf2=0.2 emf3=0.3 emf4=0.4 emf5=0.5 emf6=0.6
.param f0=2.45g period={1 / f0} level={30 * period}

* supplies: the core alone on vdd behind its share of the bond wire's 20 mohm, the bias and its other
* outputs' loads apart
Vcore supply 0 {vdd}
Rsupply supply vdd 80m
Vbias vbias 0 {vdd}
Vlogic vddd 0 {vddd}

* trim pins at VDDD through 100 ohm
Vt7 a7 0 {vddd * bit7}
Vt6 a6 0 {vddd * bit6}
Vt5 a5 0 {vddd * bit5}
Vt4 a4 0 {vddd * bit4}
Vt3 a3 0 {vddd * bit3}
Vt2 a2 0 {vddd * bit2}
Vt1 a1 0 {vddd * bit1}
Vt0 a0 0 {vddd * bit0}
R7 a7 t7 100
R6 a6 t6 100
R5 a5 t5 100
R4 a4 t4 100
R3 a3 t3 100
R2 a2 t2 100
R1 a1 t1 100
R0 a0 t0 100

* bias; the three cores not simulated are 5.1 kohm loads near their diodes' 1.3 V
XBIAS ib1 ib2 ib3 ib4 vbd t0 t1 t2 t3 t4 t5 t6 t7 0 th0 th1 th2 th3 th4 th5 th6 th7 senh vbias vddd 0 pa_bias
Rib2 vbias ib2 5.1k
Rib3 vbias ib3 5.1k
Rib4 vbias ib4 5.1k
Rvbd vbd 0 1k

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
XT dp dn vdd g1p g1n vg1 0 pa_stage_transformer

* gate straps
Rgatep g1p glp {strap_rgate}
Lgatep glp i1p {strap_lgate}
Rgaten g1n gln {strap_rgate}
Lgaten gln i1n {strap_lgate}
XCORE d1p d1n i1p i1n vg1 ib1 th0 th1 th2 th3 th4 th5 th6 th7 vdd trunk pa_core
Rtrunk trunk 0 {core_trunk}

* drain straps and the core's share of the combiner
Rdrainp d1p dlp {strap_rdrain}
Ldrainp dlp o1p {strap_ldrain}
Rdrainn d1n dln {strap_rdrain}
Ldrainn dln o1n {strap_ldrain}
Lfeedp o1p feedp {lfeed / 2}
Rfeedp feedp vdd {rfeed}
Rfeedn vdd feedn {rfeed}
Lfeedn feedn o1n {lfeed / 2}
Rload o1p o1n {rload}
Cload o1p o1n {cload}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(envelope) v(i1p) v(i1n) v(o1p) v(o1n) vcore#branch
tran 4p 85.72n 0 4p
let emf = v(envelope)
let gate = v(i1p) - v(i1n)
let drain = v(o1p) - v(o1n)
let icore = -vcore#branch
set wr_singlescale
set wr_vecnames
wrdata model_core.txt emf gate drain icore
.endc
.end
