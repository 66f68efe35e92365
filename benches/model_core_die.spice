* One core with its bias, interstage transformer, straps and share of the combiner, for the model's core
* block decks, which drive the transformer's primary (dp, dn)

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

* interstage transformer
XT dp dn vdd g1p g1n vg1 0 pa_stage_transformer

* gate straps, with a probe into the core's positive gate
Rgatep g1p glp {strap_rgate}
Lgatep glp i1p {strap_lgate}
Rgaten g1n gln {strap_rgate}
Lgaten gln i1n {strap_lgate}
Vgatep i1p c1p 0
XCORE d1p d1n c1p i1n vg1 ib1 th0 th1 th2 th3 th4 th5 th6 th7 vdd trunk pa_core
Rtrunk trunk 0 {core_trunk}

* drain straps and the core's share of the combiner
Rdrainp d1p dlp {strap_rdrain}
Ldrainp dlp o1p {strap_ldrain}
Rdrainn d1n dln {strap_rdrain}
Ldrainn dln o1n {strap_ldrain}

* The feed halves are coupled so that the core's drains see the primary's even-mode inductance, and
* their centre tap has the combiner's second-harmonic trap, as in pa_output.
.param feed_ratio={psct_lp * (1 - psct_khalf) / ((1 + psct_khalf) * lfeed)}
.param kfeed={(1 - feed_ratio) / (1 + feed_ratio)}
Lfeedp o1p feedp {lfeed / (2 * (1 + kfeed))}
Rfeedp feedp tap {rfeed}
Rfeedn tap feedn {rfeed}
Lfeedn feedn o1n {lfeed / (2 * (1 + kfeed))}
Kfeed Lfeedp Lfeedn {kfeed}
XTAP tap vdd 0 pa_centre_tap

Rload o1p o1n {rload}
Cload o1p o1n {cload}
