Model block: input balun and driver into the interstage, each core's gates standing as a linear load

.include $ROOT/ip/pa_coils.spice
.include $ROOT/ip/pa_top.spice

* trim code and the core's gate admittance at idle in parallel form, set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=1
.param rgate=186 cgate=4.8p

* seven drive levels of 20 cycles each, available power from 50 ohm in dBm
.param pin0=-20 pin1=0 pin2=2 pin3=4 pin4=6 pin5=8 pin6=10
.param f0=2.45g period={1 / f0} level={20 * period}
.param emf0={sqrt(8 * 50 * 1e-3 * pwr(10, pin0 / 10))} emf1={sqrt(8 * 50 * 1e-3 * pwr(10, pin1 / 10))}
.param emf2={sqrt(8 * 50 * 1e-3 * pwr(10, pin2 / 10))} emf3={sqrt(8 * 50 * 1e-3 * pwr(10, pin3 / 10))}
.param emf4={sqrt(8 * 50 * 1e-3 * pwr(10, pin4 / 10))} emf5={sqrt(8 * 50 * 1e-3 * pwr(10, pin5 / 10))}
.param emf6={sqrt(8 * 50 * 1e-3 * pwr(10, pin6 / 10))}

* supplies: the driver with its primaries on vdd, the bias and its cores' loads apart
Vdrive vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vload vload 0 {vdd}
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

* bias, with each core's bias diode standing as 5.1 kohm near its 1.3 V
XBIAS ib1 ib2 ib3 ib4 vbd t0 t1 t2 t3 t4 t5 t6 t7 0 th0 th1 th2 th3 th4 th5 th6 th7 senh vbias vddd 0 pa_bias
Rib1 vload ib1 5.1k
Rib2 vload ib2 5.1k
Rib3 vload ib3 5.1k
Rib4 vload ib4 5.1k

* drive from a 50 ohm source
Venvelope envelope 0 PWL(0 {emf0} {level} {emf0} {level + 1e-11} {emf1} {2 * level} {emf1}
+ {2 * level + 1e-11} {emf2} {3 * level} {emf2} {3 * level + 1e-11} {emf3} {4 * level} {emf3}
+ {4 * level + 1e-11} {emf4} {5 * level} {emf4} {5 * level + 1e-11} {emf5} {6 * level} {emf5}
+ {6 * level + 1e-11} {emf6} {7 * level} {emf6})
Bdrive emf 0 V = v(envelope) * sin(2 * pi * f0 * time)
Rsource emf rfin 50

* balun, driver and interstage; a test current at the driver's drains for the AC analysis
XBALUN rfin dinp dinn vbd 0 pa_balun
XDRIVER doutp doutn dinp dinn vbd vdd 0 pa_driver
XSTAGE doutp doutn vdd g1p g1n 0 g2p g2n 0 g3p g3n 0 g4p g4n 0 0 pa_interstage
Itest doutn doutp dc 0 ac 1

* gate straps and each core's gates
Rgate1p g1p gl1p {strap_rgate}
Lgate1p gl1p i1p {strap_lgate}
Rgate1n g1n gl1n {strap_rgate}
Lgate1n gl1n i1n {strap_lgate}
Rload1 i1p i1n {rgate}
Cload1 i1p i1n {cgate}
Rgate2p g2p gl2p {strap_rgate}
Lgate2p gl2p i2p {strap_lgate}
Rgate2n g2n gl2n {strap_rgate}
Lgate2n gl2n i2n {strap_lgate}
Rload2 i2p i2n {rgate}
Cload2 i2p i2n {cgate}
Rgate3p g3p gl3p {strap_rgate}
Lgate3p gl3p i3p {strap_lgate}
Rgate3n g3n gl3n {strap_rgate}
Lgate3n gl3n i3n {strap_lgate}
Rload3 i3p i3n {rgate}
Cload3 i3p i3n {cgate}
Rgate4p g4p gl4p {strap_rgate}
Lgate4p gl4p i4p {strap_lgate}
Rgate4n g4n gl4n {strap_rgate}
Lgate4n gl4n i4n {strap_lgate}
Rload4 i4p i4n {rgate}
Cload4 i4p i4n {cgate}

* Trapezoidal integration at 8 ps, because gear damps the carrier, at half of gear's CPU at 4 ps. The
* model's 1 dB point moved by 0.004 dB (ss_hot).
.options method=trap reltol=1e-3

.control
set num_threads=1

* admittance at the driver's drains, with the drive at rest
ac lin 1 2.45g 2.45g
let ydrain = 1 / (v(doutp) - v(doutn))
let ydrain_re = real(ydrain)
let ydrain_im = imag(ydrain)
echo "ydrain_re = $&ydrain_re"
echo "ydrain_im = $&ydrain_im"

save v(envelope) v(i1p) v(i1n) vdrive#branch vbias#branch
tran 8p 57.15n 0 8p
let emf = v(envelope)
let gate = v(i1p) - v(i1n)
let idrive = -vdrive#branch
let ibias = -vbias#branch
set wr_singlescale
set wr_vecnames
wrdata model_drive.txt emf gate idrive ibias
.endc
.end
