* pa_driver block bench at 2.45 GHz

.param freq=2.45e9 period={1/freq} omega={6.283185307*freq}
.param tstart={12*period} tlevel={40*period}

* Source resistance equal to the driver's differential input resistance at idle, so the
* EMF below gives the available power of a matched 50 ohm source behind a lossless balun.
.param rsrc=173 cin=3.17e-12
.param lgate={1/(omega*omega*cin)/2}

* output tank, Q 10, tuned with the driver's 0.87 pF differential output capacitance
.param lhalf=1e-9 kout=0.7 rloss={omega*lhalf/10} ctune=0.37e-12 rload=20

* supply and bias
Vdd vdd 0 {vdd}
Ibias 0 vbd 1m
Rbias vbd 0 100k

* stepped drive, differential EMF on node amp
Vamp amp 0 pwl(0 0 {tstart} 0
+ {tstart+0*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(-15/10))} {tstart+1*tlevel} {sqrt(8*rsrc*1e-3*10^(-15/10))}
+ {tstart+1*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(5/10))} {tstart+2*tlevel} {sqrt(8*rsrc*1e-3*10^(5/10))}
+ {tstart+2*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(7/10))} {tstart+3*tlevel} {sqrt(8*rsrc*1e-3*10^(7/10))}
+ {tstart+3*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(9/10))} {tstart+4*tlevel} {sqrt(8*rsrc*1e-3*10^(9/10))}
+ {tstart+4*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(11/10))} {tstart+5*tlevel} {sqrt(8*rsrc*1e-3*10^(11/10))}
+ {tstart+5*tlevel+1p} {sqrt(8*rsrc*1e-3*10^(13/10))} {tstart+6*tlevel} {sqrt(8*rsrc*1e-3*10^(13/10))})
Bsp sp 0 v = 0.5*v(amp)*sin(omega*time)
Bsn sn 0 v = -0.5*v(amp)*sin(omega*time)
Rsp sp cp {rsrc/2}
Rsn sn cn {rsrc/2}
Ccp cp gp 100p
Ccn cn gn 100p

* input tuning, centre tap on vbd
Lgp gp vbd {lgate}
Lgn gn vbd {lgate}
Vgp gp inp 0
Vgn gn inn 0

* output tank and load
Lop tp vdd {lhalf}
Lon vdd tn {lhalf}
Kout Lop Lon {kout}
Rlp tp outp {rloss}
Rln tn outn {rloss}
Ctune outp outn {ctune}
Rload outp outn {rload}

* kick for the ring-down check
Ikick outp 0 pulse(0 10m 0.5n 20p 20p 50p 1)

Xdut outp outn inp inn vbd vdd 0 pa_driver

.options method=gear reltol=1e-4
.control
set num_threads=1
let freq = 2.45e9
let period = 1/freq
let tstart = 12*period
let tlevel = 40*period
let rload = 20
let nlev = 6
let plev = vector(nlev)
let plev[0] = -15
let plev[1] = 5
let plev[2] = 7
let plev[3] = 9
let plev[4] = 11
let plev[5] = 13

let tstop = tstart+nlev*tlevel
save outp outn inp inn vdd#branch vgp#branch
tran 4p $&tstop 0 4p

let vd = v(outp)-v(outn)
let vdc = vd*cos(2*pi*freq*time)
let vds = vd*sin(2*pi*freq*time)
let vg = v(inp)-v(inn)
let vgc = vg*cos(2*pi*freq*time)
let vgs = vg*sin(2*pi*freq*time)
let ig = i(Vgp)
let igc = ig*cos(2*pi*freq*time)
let igs = ig*sin(2*pi*freq*time)
let idd = -i(Vdd)

* idle and ring-down, over the last 8 cycles before the drive
let t1 = tstart-8*period
let t2 = tstart
meas tran idle avg idd from=$&t1 to=$&t2
meas tran ring pp vd from=$&t1 to=$&t2
let idle_ma = idle*1000
let ratio_error_pct = 100*(idle/35m-1)
let ring_mv = ring*1000
echo "idle_ma = $&idle_ma"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ring_mv = $&ring_mv"

* each level: 15 cycles to settle, 25 measured
let pout = vector(nlev)
let gain = vector(nlev)
let iddm = vector(nlev)
let vtop = vector(nlev)
let vbottom = vector(nlev)
let k = 0
while k < nlev
  let t1 = tstart+k*tlevel+15*period
  let t2 = tstart+(k+1)*tlevel
  meas tran ci integ vdc from=$&t1 to=$&t2
  meas tran si integ vds from=$&t1 to=$&t2
  meas tran im avg idd from=$&t1 to=$&t2
  meas tran vhi max v(outp) from=$&t1 to=$&t2
  meas tran vlo min v(outp) from=$&t1 to=$&t2
  let a = 2*ci/(t2-t1)
  let b = 2*si/(t2-t1)
  let pout[k] = 10*log10((a*a+b*b)/(2*rload)/1e-3)
  let gain[k] = pout[k]-plev[k]
  let iddm[k] = im*1000
  let vtop[k] = vhi
  let vbottom[k] = vlo
  let pk = pout[k]
  let pl = plev[k]
  echo "pout_dbm_$&k = $&pk"
  echo "pin_dbm_$&k = $&pl"
  let ik = iddm[k]
  echo "idd_ma_$&k = $&ik"
  if k = 0
    meas tran gci integ vgc from=$&t1 to=$&t2
    meas tran gsi integ vgs from=$&t1 to=$&t2
    meas tran ici integ igc from=$&t1 to=$&t2
    meas tran isi integ igs from=$&t1 to=$&t2
    let vmag = gci*gci+gsi*gsi
    let yre = (ici*gci+isi*gsi)/vmag
    let yim = (ici*gsi-isi*gci)/vmag
    let rin_diff = 1/yre
    let cin_diff_pf = 1e12*yim/(2*pi*freq)
    let rin_side = rin_diff/2
    let cin_side_pf = 2*cin_diff_pf
    echo "rin_diff_ohm = $&rin_diff"
    echo "cin_diff_pf = $&cin_diff_pf"
    echo "rin_side_ohm = $&rin_side"
    echo "cin_side_pf = $&cin_side_pf"
  end
  let k = k+1
end

let imeas = iddm*1e-3
let gain_db = gain[0]
echo "gain_db = $&gain_db"

* 1 dB point, interpolated between the two levels around it. A crossing below the first
* large level is only bracketed by the small-signal level and reads as p1db_bracketed = 0.
let target = gain[0]-1
let found = 0
let bracketed = 0
let k = 1
while k < nlev
  if found = 0
    if gain[k] < target
      let frac = (gain[k-1]-target)/(gain[k-1]-gain[k])
      let p1db_dbm = pout[k-1]+frac*(pout[k]-pout[k-1])
      let idd_p1db_ma = iddm[k-1]+frac*(iddm[k]-iddm[k-1])
      let vmin_p1db = vbottom[k]
      let found = 1
      if k gt 1
        let bracketed = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let p1db_dbm = pout[nlev-1]
  let idd_p1db_ma = iddm[nlev-1]
  let vmin_p1db = vbottom[nlev-1]
end
let vdrain_peak = vtop[nlev-1]
echo "p1db_found = $&found"
echo "p1db_bracketed = $&bracketed"
echo "p1db_dbm = $&p1db_dbm"
echo "idd_p1db_ma = $&idd_p1db_ma"
echo "vdrain_min_p1db_v = $&vmin_p1db"
echo "vdrain_peak_v = $&vdrain_peak"
.endc

.end
