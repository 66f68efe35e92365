Stress run: the chain at a fixed trim code, driven hard into a given load

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.param pin=10
.param f0=2.45g
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin / 10))}

* trim code, set by the bench script
.param bit7=0 bit6=0 bit5=1 bit4=0 bit3=0 bit2=1 bit1=1 bit0=1
.include $ROOT/benches/die_mission.spice

* drive from a 50 ohm source
Vdrive emf 0 SIN(0 {emf} {f0})
Rsource emf rfin 50

* load, set by the bench script
Rload rfout 0 50

* reltol 3e-4 against the project's 1e-4 moved no peak by more than 9 mV at ff_cold, into 50 ohm or
* 150 ohm, at 64 to 71% of the CPU time.
.options method=gear reltol=3e-4

* 15 cycles to settle and 20 measured, 35 / 2.45 GHz
.control
set num_threads=1
save rfout
tran 4p 14.2857143n 0 4p
set wr_singlescale
set wr_vecnames
wrdata stress.txt rfout
.endc
.end
