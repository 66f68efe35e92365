* comparator_block: pa_comparator at 50 MHz behind the replica's taps, inputs stepping +-2 mV and +-0.5 mV
.options method=gear reltol=1e-4
.param vcm=1.5

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* 50 MHz VDDD-level clock, 100 ps edges, 50 ohm source
Vclk clks 0 PULSE(0 {vddd} 10n 100p 100p 9.9n 20n)
Rclk clks clk 50

* inp steps at each falling clock edge, inn held at vcm
* pattern +2, -2, +0.5, -0.5 mV, so right answers toggle out every cycle;
* the first cycle sets the latch and is left out of the delay
Vinp inps 0 PWL(0 {vcm+0.002} 20n {vcm+0.002} 20.1n {vcm-0.002} 40n {vcm-0.002} 40.1n {vcm+0.0005} 60n {vcm+0.0005} 60.1n {vcm-0.0005} 80n {vcm-0.0005} 80.1n {vcm+0.002} 100n {vcm+0.002} 100.1n {vcm-0.002} 120n {vcm-0.002} 120.1n {vcm+0.0005} 140n {vcm+0.0005} 140.1n {vcm-0.0005} 160n {vcm-0.0005} 160.1n {vcm+0.002} 180n {vcm+0.002} 180.1n {vcm-0.002} 200n {vcm-0.002} 200.1n {vcm+0.0005} 220n {vcm+0.0005} 220.1n {vcm-0.0005} 240n {vcm-0.0005} 240.1n {vcm+0.002} 260n {vcm+0.002} 260.1n {vcm-0.002} 280n {vcm-0.002} 280.1n {vcm+0.0005} 300n {vcm+0.0005} 300.1n {vcm-0.0005})
Rinp inps ninp 100
Vinn inns 0 {vcm}
Rinn inns ninn 100

* the replica's Kelvin taps, as the comparator sees them on the die
XRKP ninp inp 0 rppd w=4u l=15u
XCKP inp 0 cap_cmim w=36u l=36u
XRKN ninn inn 0 rppd w=4u l=15u
XCKN inn 0 cap_cmim w=36u l=36u

X1 inp inn clk out vdd vddd 0 pa_comparator
Cload out 0 10f

.control
set num_threads=1
save clk out inp inn vddd
tran 5p 330n
let vhalf = v(vddd)[0]/2
let wrong = 0
let delay_max = 0
let k = 0
while k < 16
  let tcheck = 29e-9 + 20e-9*k
  meas tran vo find v(out) at=$&tcheck
  let want = (k % 2) eq 0
  let got = vo gt vhalf
  if got ne want
    let wrong = wrong + 1
  end
  if k gt 0
    let edge = k + 1
    let tedge = 10e-9 + 20e-9*k
    meas tran td trig v(clk) val=$&vhalf rise=$&edge targ v(out) val=$&vhalf td=$&tedge cross=1
    if td gt delay_max
      let delay_max = td
    end
  end
  let k = k + 1
end
let decisions_wrong = wrong
let delay_ns = delay_max*1e9
echo "decisions_wrong = $&decisions_wrong"
echo "delay_ns = $&delay_ns"
.endc
.end
