Trim search with the IREF pin open, as on a die whose tester reference is missing

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

* no reference source on IREF
.include $ROOT/benches/die_logic.spice

* RF ports terminated, no drive
Rsource rfin 0 50
Rload rfout 0 50

* With IREF open every decision is taken 0.25 V from the comparator's threshold, so this deck can take a
* relative tolerance of 1e-3, which bench trim cannot (see there): the search still ends on code 0 with
* fail raised at tt and ss_cold, at two thirds of the CPU.
.options method=gear reltol=1e-3 chgtol=3e-13 noopiter

.control
set num_threads=1
save v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(adone) v(afail) v(xtop.vref) v(xtop.vrep)
tran 1n 0.7u
meas tran done_v find v(adone) at=0.695u
meas tran fail_v find v(afail) at=0.695u
meas tran vref_v find v(xtop.vref) at=0.3u
meas tran vrep_v find v(xtop.vrep) at=0.3u
let code = 0
let weight = 128
foreach bit t7 t6 t5 t4 t3 t2 t1 t0
  meas tran bit_v find v($bit) at=0.695u
  if bit_v gt 0.5
    let code = code + weight
  end
  let weight = weight / 2
end
let done = done_v gt 0.5
let fail = fail_v gt 0.5
let sense_mv = 1e3 * (vref_v - vrep_v)
echo "code = $&code"
echo "done = $&done"
echo "fail = $&fail"
echo "sense_mv = $&sense_mv"
.endc
.end
