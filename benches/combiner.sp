Combiner analysis: load seen by each core and the combiner efficiency, all four cores driven in phase

.include $ROOT/ip/pa_coils.spice

* Each core is an AC current source with its drain capacitance beside it, so the load printed is the one
* the core's devices see. The drain capacitance is the core bench's figure at idle.
.param cdrain=1.74p

Vsupply vdd 0 {vdd}
XOUT p1p p1n p2p p2n p3p p3n p4p p4n vdd rfout 0 pa_output
Rload rfout 0 50
I1 p1n p1p dc 0 ac 1m
I2 p2n p2p dc 0 ac 1m
I3 p3n p3p dc 0 ac 1m
I4 p4n p4p dc 0 ac 1m
C1 p1p p1n {cdrain}
C2 p2p p2n {cdrain}
C3 p3p p3n {cdrain}
C4 p4p p4n {cdrain}

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let z1 = (v(p1p) - v(p1n)) / 1m
let z2 = (v(p2p) - v(p2n)) / 1m
let z3 = (v(p3p) - v(p3n)) / 1m
let z4 = (v(p4p) - v(p4n)) / 1m
let pin = 0.5 * 1m * 1m * real(z1 + z2 + z3 + z4)
let pout = 0.5 * mag(v(rfout))^2 / 50
let efficiency_pct = 100 * pout / pin
let loss_db = -10 * log10(pout / pin)
foreach core 1 2 3 4
  let r = real(z{$core})
  let x = imag(z{$core})
  echo "load_core{$core}_ohm = $&r"
  echo "reactance_core{$core}_ohm = $&x"
end
echo "efficiency_pct = $&efficiency_pct"
echo "loss_db = $&loss_db"
.endc
.end
