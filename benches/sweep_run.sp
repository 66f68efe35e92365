Eight-level stepped-drive sweep at a fixed trim code

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.param pin1=-20 pin2=-10 pin3=-4 pin4=0 pin5=2 pin6=4 pin7=6 pin8=8
.param f0=2.45g period={1 / f0} level={40 * period}
.param emf1={sqrt(8 * 50 * 1e-3 * pwr(10, pin1 / 10))} emf2={sqrt(8 * 50 * 1e-3 * pwr(10, pin2 / 10))}
.param emf3={sqrt(8 * 50 * 1e-3 * pwr(10, pin3 / 10))} emf4={sqrt(8 * 50 * 1e-3 * pwr(10, pin4 / 10))}
.param emf5={sqrt(8 * 50 * 1e-3 * pwr(10, pin5 / 10))} emf6={sqrt(8 * 50 * 1e-3 * pwr(10, pin6 / 10))}
.param emf7={sqrt(8 * 50 * 1e-3 * pwr(10, pin7 / 10))} emf8={sqrt(8 * 50 * 1e-3 * pwr(10, pin8 / 10))}

* trim code, set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=0
.include $ROOT/benches/die_mission.spice

* eight drive levels of 40 cycles each from a 50 ohm source
* The envelope is a source of its own, because a B source's pwl() takes only literal points.
Venvelope envelope 0 PWL(0 {emf1} {level} {emf1} {level + 1e-11} {emf2} {2 * level} {emf2}
+ {2 * level + 1e-11} {emf3} {3 * level} {emf3} {3 * level + 1e-11} {emf4} {4 * level} {emf4}
+ {4 * level + 1e-11} {emf5} {5 * level} {emf5} {5 * level + 1e-11} {emf6} {6 * level} {emf6}
+ {6 * level + 1e-11} {emf7} {7 * level} {emf7} {7 * level + 1e-11} {emf8} {8 * level} {emf8})
Bdrive emf 0 V = v(envelope) * sin(2 * pi * f0 * time)
Rsource emf rfin 50
Rload rfout 0 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout) i(Vsupply)
tran 4p 130.61n 0 4p
let out = v(rfout)
let idd = -i(Vsupply)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt out idd
.endc
.end
