* core: one pa_core at 2.45 GHz in a four-level stepped drive, code 78, into its derived load

.param freq=2.45e9 per={1/freq}
.param tstart={12*per} tlevel={40*per}

* Source: the interstage secondary, about 95 ohm differential, its coil tuning the extracted
* core's 4.81 pF of differential gate capacitance at idle (tt). Load: 19 ohm differential (bench
* combiner, 18.15 to 19.41 ohm a core), fed from VDD through a centre-tapped drain coil at Q 11.6
* that tunes the extracted core's 1.90 pF of differential drain capacitance with ctune.
.param rin=95 lgate=0.2437n
.param rload=19 ldrain=0.576n rdrain=1.38 ctune=0.145p

* available source power per level, dBm: one small-signal level and three around compression
.param p0=-10 p1=7 p2=9 p3=11
.param a0={sqrt(8*rin*1e-3*pwr(10,p0/10))} a1={sqrt(8*rin*1e-3*pwr(10,p1/10))}
.param a2={sqrt(8*rin*1e-3*pwr(10,p2/10))} a3={sqrt(8*rin*1e-3*pwr(10,p3/10))}

* supply, unit current and code 78 (01001110)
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

* differential source, steps at whole cycles with 20 ps edges
Vamplitude amplitude 0 PWL(0 0 {tstart} 0 {tstart+20p} {a0}
+ {tstart+tlevel} {a0} {tstart+tlevel+20p} {a1} {tstart+2*tlevel} {a1} {tstart+2*tlevel+20p} {a2}
+ {tstart+3*tlevel} {a2} {tstart+3*tlevel+20p} {a3})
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
Itest loadn loadp dc 0 ac 0

Xcore outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 pa_core

* Trapezoidal integration at 8 ps, because gear damps the carrier, moved the 1 dB point by under 0.012 dB
* against gear at 4 ps at every corner and takes about half of its CPU (18 against 41 s at tt).
.options method=trap reltol=1e-3

.control
set num_threads=1

* gate and drain admittance at idle, for the tuning
ac lin 1 2.45G 2.45G
let yin = i(vprobep)/(v(inp)-v(inn))
let rindiff = 1/real(yin)
let cindiff = 1e12*imag(yin)/(2*pi*2.45e9)
echo "rin_diff_ohm = $&rindiff"
echo "cin_diff_pf = $&cindiff"
alter vdrivep acmag = 0
alter vdriven acmag = 0
alter itest acmag = 1
ac lin 1 2.45G 2.45G
let yout = i(vprobeoutp)/(v(outp)-v(outn))
let routdiff = 1/real(yout)
let coutdiff = 1e12*imag(yout)/(2*pi*2.45e9)
echo "rout_diff_ohm = $&routdiff"
echo "cout_diff_pf = $&coutdiff"

save vdd outp outn inp inn vg vdrain#branch

* The large levels start 2 dB lower or higher when the 1 dB point falls outside them, up to
* twice, so every corner gets its own bracket. Loop state is kept in variables, because each
* transient makes a plot of its own.
set first = 7
set attempt = 0
set found = 0
while $attempt < 3
  let level1 = $first
  let level2 = $first + 2
  let level3 = $first + 4
  alterparam p1 = $&level1
  alterparam p2 = $&level2
  alterparam p3 = $&level3
  reset
  tran 8p 70.21n 0 8p

  let period = 1/2.45e9
  let tstart = 12*period
  let tlevel = 40*period
  let window = 25*period
  let available = vector(4)
  let available[0] = -10
  let available[1] = $first
  let available[2] = $first + 2
  let available[3] = $first + 4
  let pout = vector(4)
  let gain = vector(4)
  let idd = vector(4)
  let vout = v(outp) - v(outn)
  let phase = 2*pi*2.45e9*time
  let vcos = vout*cos(phase)
  let vsin = vout*sin(phase)

  * single-bin DFT over the 25 cycles after 15 of settling, in every level
  let level = 0
  while level < 4
    let tfrom = tstart + level*tlevel + 15*period
    let tto = tfrom + window
    meas tran dftcos integ vcos from=$&tfrom to=$&tto
    meas tran dftsin integ vsin from=$&tfrom to=$&tto
    meas tran drain avg vdrain#branch from=$&tfrom to=$&tto
    let amplitude = 2*sqrt(dftcos^2 + dftsin^2)/window
    let pout[level] = 10*log10(amplitude^2/(2*19)/1m)
    let gain[level] = pout[level] - available[level]
    let idd[level] = drain*1000
    let level = level + 1
  end

  * 1 dB point, interpolated between the large levels that bracket it
  let target = gain[0] - 1
  let p1db = 0
  let level = 2
  while level < 4
    if p1db = 0
      if gain[level] < target
        if gain[level-1] >= target
          let below = level - 1
          let share = (gain[below] - target)/(gain[below] - gain[level])
          let p1db = pout[below] + share*(pout[level] - pout[below])
        end
      end
    end
    let level = level + 1
  end

  let next = $attempt + 1
  let runs = next
  if p1db > 0
    set found = 1
    let next = 3
  end
  if next = 3
    let level = 0
    while level < 4
      let pavs = available[level]
      let poutdbm = pout[level]
      let gaindb = gain[level]
      let iddma = idd[level]
      echo "pavs_dbm_$&level = $&pavs"
      echo "pout_dbm_$&level = $&poutdbm"
      echo "gain_db_$&level = $&gaindb"
      echo "idd_ma_$&level = $&iddma"
      let level = level + 1
    end
    meas tran vgidle avg v(vg) from=1n to=4.8n
    meas tran iddidle avg vdrain#branch from=1n to=4.8n
    let gainss = gain[0]
    let iddidlema = iddidle*1000
    echo "gain_db = $&gainss"
    echo "vg_idle_v = $&vgidle"
    echo "idd_idle_ma = $&iddidlema"
    echo "transient_runs = $&runs"
    if p1db > 0
      echo "p1db_dbm = $&p1db"
    else
      echo "the 1 dB point is not between two large levels"
    end
  end
  if gain[1] < target
    let shifted = $first - 2
  else
    let shifted = $first + 2
  end
  set first = "$&shifted"
  set attempt = "$&next"
end
.endc

.end
