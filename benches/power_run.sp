Stepped-drive power run at a fixed trim code

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.param pin1=-20 pin2=2 pin3=4 pin4=6
.param f0=2.45g period={1 / f0} level={40 * period}
.param emf1={sqrt(8 * 50 * 1e-3 * pwr(10, pin1 / 10))} emf2={sqrt(8 * 50 * 1e-3 * pwr(10, pin2 / 10))}
.param emf3={sqrt(8 * 50 * 1e-3 * pwr(10, pin3 / 10))} emf4={sqrt(8 * 50 * 1e-3 * pwr(10, pin4 / 10))}

* trim code, set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=0
.include $ROOT/benches/die_mission.spice

* four drive levels of 40 cycles each from a 50 ohm source
* The envelope is a source of its own, because a B source's pwl() takes only literal points.
Venvelope envelope 0 PWL(0 {emf1} {level} {emf1} {level + 1e-11} {emf2} {2 * level} {emf2}
+ {2 * level + 1e-11} {emf3} {3 * level} {emf3} {3 * level + 1e-11} {emf4} {4 * level} {emf4})
Bdrive emf 0 V = v(envelope) * sin(2 * pi * f0 * time)
Rsource emf rfin 50
Rload rfout 0 50

* Trapezoidal integration at 6 ps (68 points a cycle), because gear damps the carrier. Against gear at 2 ps
* it reads the 1 dB point 0.019 dB low at ss_hot and 0.022 dB low at ss_cold, where gear at 4 ps read it
* 0.022 and 0.015 dB low, at about three quarters of the CPU (129 against 168 s at ss_hot, code 119). At
* 8 ps the point at ss_cold fell 0.029 dB further.
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(rfout) i(Vsupply) v(icore) v(vdd) v(emf) xtop.dinp xtop.dinn xtop.doutp xtop.doutn xtop.g1p xtop.g1n
+ xtop.o1p xtop.o1n
tran 6p 65.31n 0 6p
let iq_corner_ma = 1e3 * v(icore)[0]
echo "iq_corner_ma = $&iq_corner_ma"
let out = v(rfout)
let idd = -i(Vsupply)
set wr_singlescale
set wr_vecnames
let vdie = v(vdd)
let emf = v(emf)
let driver_in = v(xtop.dinp) - v(xtop.dinn)
let driver_out = v(xtop.doutp) - v(xtop.doutn)
let core_in = v(xtop.g1p) - v(xtop.g1n)
let core_out = v(xtop.o1p) - v(xtop.o1n)
wrdata power.txt out idd vdie emf driver_in driver_out core_in core_out
.endc
.end
