* pa_driver block bench: idle, gain and 1 dB compression at 2.45 GHz

.param freq=2.45e9 period={1/freq} omega={6.283185307*freq}
.param rsrc=390 rload=20
.param lhalf=1e-9 kout=0.7 rloss={omega*lhalf/10} ctune=0.69e-12
.param lin={1/(omega*omega*1.66e-12)/2}

* supply and bias current
Vdd vdd 0 {vdd}
Ibias 0 vbd 1m
Rbias vbd 0 100k

* differential source, stepped amplitude on node amp (volts of differential EMF)
Vamp amp 0 pwl(0 0 5n 0)
Bsp sp 0 v = 0.5*v(amp)*sin(2*pi*freq*time)
Bsn sn 0 v = -0.5*v(amp)*sin(2*pi*freq*time)
Rsp sp cp {rsrc/2}
Rsn sn cn {rsrc/2}
Ccp cp inp 100p
Ccn cn inn 100p

* input tuning, centre tap on vbd
Lip inp vbd {lin}
Lin inn vbd {lin}

* output tank and load
Lop tp vdd {lhalf}
Rlp tp outp {rloss}
Lon vdd tn {lhalf}
Rln tn outn {rloss}
Kout Lop Lon {kout}
Ctune outp outn {ctune}
Rload outp outn {rload}

* small kick to check ring-down
Ikick outp 0 pulse(0 10m 0.5n 20p 20p 50p 1)

Xdut outp outn inp inn vbd vdd 0 pa_driver

.options method=gear reltol=1e-4
.control
set num_threads=1
