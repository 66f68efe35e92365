* core_rf: stepped-drive power sweep of one pa_core at 2.45 GHz, code 78

.param freq=2.45e9 per={1/freq}
.param rin=198 rload=16
.param tstart={12*per} tlevel={25*per}

* available source power per level, dBm
.param p0=-10 p1=0 p2=2 p3=4 p4=6 p5=8 p6=10 p7=12 p8=14
.param a0={sqrt(8*rin*1e-3*pwr(10,p0/10))} a1={sqrt(8*rin*1e-3*pwr(10,p1/10))}
.param a2={sqrt(8*rin*1e-3*pwr(10,p2/10))} a3={sqrt(8*rin*1e-3*pwr(10,p3/10))}
.param a4={sqrt(8*rin*1e-3*pwr(10,p4/10))} a5={sqrt(8*rin*1e-3*pwr(10,p5/10))}
.param a6={sqrt(8*rin*1e-3*pwr(10,p6/10))} a7={sqrt(8*rin*1e-3*pwr(10,p7/10))}
.param a8={sqrt(8*rin*1e-3*pwr(10,p8/10))}

* supplies, bias and code 78
Vsupply vdd 0 {vdd}
Iunit ib 0 100u
Rshunt ib 0 100Meg
Vbit0 th0 0 0
Vbit1 th1 0 {vdd}
Vbit2 th2 0 {vdd}
Vbit3 th3 0 {vdd}
Vbit4 th4 0 0
Vbit5 th5 0 0
Vbit6 th6 0 {vdd}
Vbit7 th7 0 0

* differential source, matched to the gate at idle
Vamplitude amplitude 0 PWL(0 0 {tstart} 0 {tstart+1p} {a0}
+ {tstart+tlevel} {a0} {tstart+tlevel+1p} {a1} {tstart+2*tlevel} {a1} {tstart+2*tlevel+1p} {a2}
+ {tstart+3*tlevel} {a2} {tstart+3*tlevel+1p} {a3} {tstart+4*tlevel} {a3} {tstart+4*tlevel+1p} {a4}
+ {tstart+5*tlevel} {a4} {tstart+5*tlevel+1p} {a5} {tstart+6*tlevel} {a5} {tstart+6*tlevel+1p} {a6}
+ {tstart+7*tlevel} {a6} {tstart+7*tlevel+1p} {a7} {tstart+8*tlevel} {a7} {tstart+8*tlevel+1p} {a8})
Bsourcep sourcep 0 V=0.5*v(amplitude)*sin(2*pi*freq*(time-tstart))
Bsourcen sourcen 0 V=-0.5*v(amplitude)*sin(2*pi*freq*(time-tstart))
Rsourcep sourcep feedp {rin/2}
Rsourcen sourcen feedn {rin/2}
Cblockp feedp inp 1n
Cblockn feedn inn 1n

* gate tuning coil, centre tap on vg
Lgatep inp gatetapp 0.511n
Lgaten gatetapn inn 0.511n
Kgate Lgatep Lgaten 0.8
Rgatep gatetapp vg 0.1
Rgaten vg gatetapn 0.1

* drain coil from VDD, Q 11.6, and the load
Vdrain vdd centre 0
Ldrainp tankp centre 1.006n
Ldrainn centre tankn 1.006n
Kdrain Ldrainp Ldrainn 0.8
Rdrainp tankp outp 2.4
Rdrainn tankn outn 2.4
Ctune outp outn 0.3p
Rload outp outn {rload}

* kick for the ringing check, before the drive starts
Ikick outn outp PULSE(0 2m 1n 20p 20p 60p 1)

Xcore outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 pa_core

.options method=gear reltol=1e-4

.control
set num_threads=1
save outp outn inp inn feedp feedn vdrain#branch vsupply#branch
tran 4p 96.74n 0 4p

let vout = v(outp) - v(outn)
let phase = 2*pi*2.45e9*time
let vcos = vout*cos(phase)
let vsin = vout*sin(phase)
let pin = v(inp)*(v(feedp)-v(inp))/99 + v(inn)*(v(feedn)-v(inn))/99

* ringing after the kick, no drive
meas tran ringearly pp vout from=1.2n to=2.0n
meas tran ringlate pp vout from=4.0n to=4.8n
let ringdecay = ringlate/ringearly
echo "ring_early_mv = $&ringearly"
echo "ring_decay = $&ringdecay"

* single-bin DFT over the last 10 cycles of every level
let period = 1/2.45e9
let tstart = 12*period
let tlevel = 25*period
let window = 10*period
let available = vector(9)
let available[0] = -10
let available[1] = 0
let available[2] = 2
let available[3] = 4
let available[4] = 6
let available[5] = 8
let available[6] = 10
let available[7] = 12
let available[8] = 14
let pout = vector(9)
let gain = vector(9)
let idd = vector(9)
let delivered = vector(9)
let level = 0
while level < 9
  let tfrom = tstart + level*tlevel + 15*period
  let tto = tfrom + window
  meas tran dftcos integ vcos from=$&tfrom to=$&tto
  meas tran dftsin integ vsin from=$&tfrom to=$&tto
  meas tran drain avg vdrain#branch from=$&tfrom to=$&tto
  meas tran inpower avg pin from=$&tfrom to=$&tto
  let amplitude = 2*sqrt(dftcos^2 + dftsin^2)/window
  let pout[level] = 10*log10(amplitude^2/(2*16)/1m)
  let gain[level] = pout[level] - available[level]
  let idd[level] = drain*1000
  let delivered[level] = 10*log10(inpower/1m)
  let pdbm = pout[level]
  let gdb = gain[level]

  echo "level $&level: pavs_dbm = $&available[$&level]"
  let level = level + 1
end
print pout gain idd delivered
.endc

.end
