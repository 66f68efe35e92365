* core_rf: stepped-drive power sweep of one pa_core at 2.45 GHz, code 78

.param freq=2.45e9 per={1/freq}
.param rload=16
.param tstart={12*per} tlevel={25*per}

* gate match at idle, 94 ohm parallel 4.3 pF differential
.param rin=94.5 lgate=0.2726n

* drain coil, 2.07 nH differential with Cout and Ctune, Q 11.6
.param ldrain=0.576n rdrain=1.38 ctune=0.3p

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

* differential source, steps at whole cycles
Vamplitude amplitude 0 PWL(0 0 {tstart} 0 {tstart+1p} {a0}
+ {tstart+tlevel} {a0} {tstart+tlevel+1p} {a1} {tstart+2*tlevel} {a1} {tstart+2*tlevel+1p} {a2}
+ {tstart+3*tlevel} {a2} {tstart+3*tlevel+1p} {a3} {tstart+4*tlevel} {a3} {tstart+4*tlevel+1p} {a4}
+ {tstart+5*tlevel} {a4} {tstart+5*tlevel+1p} {a5} {tstart+6*tlevel} {a5} {tstart+6*tlevel+1p} {a6}
+ {tstart+7*tlevel} {a6} {tstart+7*tlevel+1p} {a7} {tstart+8*tlevel} {a7} {tstart+8*tlevel+1p} {a8})
Bsourcep sourcep 0 V=0.5*v(amplitude)*sin(2*pi*freq*(time-tstart))
Bsourcen sourcen 0 V=-0.5*v(amplitude)*sin(2*pi*freq*(time-tstart))
Vdrivep sourcep drivep dc 0 ac 0.5
Vdriven sourcen driven dc 0 ac 0.5 180
Rsourcep drivep feedp {rin/2}
Rsourcen driven feedn {rin/2}
Cblockp feedp gatep 1n
Cblockn feedn gaten 1n

* gate coil, centre tap on vg
Lgatep gatep gatetapp {lgate}
Lgaten gatetapn gaten {lgate}
Kgate Lgatep Lgaten 0.8
Rgatep gatetapp vg 0.01
Rgaten vg gatetapn 0.01
Vprobep gatep inp 0
Vproben gaten inn 0

* drain coil from VDD and the load
Vdrain vdd centre 0
Ldrainp tankp centre {ldrain}
Ldrainn centre tankn {ldrain}
Kdrain Ldrainp Ldrainn 0.8
Rdrainp tankp loadp {rdrain}
Rdrainn tankn loadn {rdrain}
Ctune loadp loadn {ctune}
Rload loadp loadn {rload}
Vprobeoutp loadp outp 0
Vprobeoutn loadn outn 0

* kick for the ringing check before the drive starts, also the AC stimulus at the drains
Ikick loadn loadp dc 0 ac 0 PULSE(0 2m 1n 20p 20p 60p 1)

Xcore outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 pa_core

.options method=gear reltol=1e-4

.control
set num_threads=1

* gate and drain admittance at idle
ac lin 1 2.45G 2.45G
let yin = i(vprobep)/(v(inp)-v(inn))
let rindiff = 1/real(yin)
let cindiff = 1e12*imag(yin)/(2*pi*2.45e9)
echo "rin_diff_ohm = $&rindiff"
echo "cin_diff_pf = $&cindiff"
alter vdrivep acmag = 0
alter vdriven acmag = 0
alter ikick acmag = 1
ac lin 1 2.45G 2.45G
let yout = i(vprobeoutp)/(v(outp)-v(outn))
let routdiff = 1/real(yout)
let coutdiff = 1e12*imag(yout)/(2*pi*2.45e9)
echo "rout_diff_ohm = $&routdiff"
echo "cout_diff_pf = $&coutdiff"

save vdd outp outn inp inn vg vprobep#branch vproben#branch vdrain#branch
tran 4p 96.74n 0 4p

let vout = v(outp) - v(outn)
let phase = 2*pi*2.45e9*time
let vcos = vout*cos(phase)
let vsin = vout*sin(phase)
let pin = v(inp)*vprobep#branch + v(inn)*vproben#branch

* ringing after the kick, no drive
meas tran ringearly pp vout from=1.2n to=2.0n
meas tran ringlate pp vout from=4.0n to=4.8n
let ringearlymv = ringearly*1000
let ringdecay = ringlate/ringearly
echo "ring_early_mv = $&ringearlymv"
echo "ring_decay = $&ringdecay"

* single-bin DFT over cycles 15 to 25 of every level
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
let drainmin = vector(9)
let drift = 0
let level = 0
while level < 9
  let tfrom = tstart + level*tlevel + 15*period
  let tmid = tfrom + window/2
  let tto = tfrom + window
  meas tran dftcos integ vcos from=$&tfrom to=$&tto
  meas tran dftsin integ vsin from=$&tfrom to=$&tto
  meas tran firstcos integ vcos from=$&tfrom to=$&tmid
  meas tran firstsin integ vsin from=$&tfrom to=$&tmid
  meas tran drain avg vdrain#branch from=$&tfrom to=$&tto
  meas tran inpower avg pin from=$&tfrom to=$&tto
  meas tran lowp min v(outp) from=$&tfrom to=$&tto
  meas tran lown min v(outn) from=$&tfrom to=$&tto
  let amplitude = 2*sqrt(dftcos^2 + dftsin^2)/window
  let lastcos = dftcos - firstcos
  let lastsin = dftsin - firstsin
  let change = 100*abs(sqrt(lastcos^2 + lastsin^2)/sqrt(firstcos^2 + firstsin^2) - 1)
  if change > drift
    let drift = change
  end
  let pout[level] = 10*log10(amplitude^2/(2*16)/1m)
  let gain[level] = pout[level] - available[level]
  let idd[level] = drain*1000
  let drainmin[level] = min(lowp, lown)
  let pavs = available[level]
  let poutdbm = pout[level]
  let gaindb = gain[level]
  let iddma = idd[level]
  let pindbm = 10*log10(inpower/1m)
  echo "pavs_dbm_$&level = $&pavs"
  echo "pin_dbm_$&level = $&pindbm"
  echo "pout_dbm_$&level = $&poutdbm"
  echo "gain_db_$&level = $&gaindb"
  echo "idd_ma_$&level = $&iddma"
  let level = level + 1
end

* 1 dB point, interpolated between the levels that bracket it
let gainss = gain[0]
let target = gainss - 1
let found = 0
let level = 1
while level < 9
  if found = 0
    if gain[level] < target
      let below = level - 1
      let share = (gain[below] - target)/(gain[below] - gain[level])
      let p1db = pout[below] + share*(pout[level] - pout[below])
      let idd1db = idd[below] + share*(idd[level] - idd[below])
      let low1db = drainmin[below] + share*(drainmin[level] - drainmin[below])
      let found = 1
    end
  end
  let level = level + 1
end
let found = 0
let level = 1
while level < 9
  if found = 0
    if pout[level] > 21
      let below = level - 1
      let share = (21 - pout[below])/(pout[level] - pout[below])
      let low21 = drainmin[below] + share*(drainmin[level] - drainmin[below])
      let found = 1
    end
  end
  let level = level + 1
end
meas tran supply avg v(vdd) from=0 to=1n
meas tran drainmax max v(outp) from=$&tstart to=96.74n
let efficiency = 100*(10^(p1db/10))/(supply*idd1db)
echo "gain_db = $&gainss"
echo "p1db_dbm = $&p1db"
echo "idd_p1db_ma = $&idd1db"
echo "drain_eff_p1db_pct = $&efficiency"
echo "drain_min_p1db_v = $&low1db"
echo "drain_min_21dbm_v = $&low21"
echo "drain_max_v = $&drainmax"
echo "level_drift_pct = $&drift"
.endc

.end
