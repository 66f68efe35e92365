Whole circuit with its trim logic: the die trims itself, then amplifies a small signal at 2.45 GHz

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.include $ROOT/benches/die_search.spice

* RF drive from 50 ohm, -20 dBm available, starting once the search is over
Vrf emf 0 SIN(0 63.2456m 2.45g 0.7u)
Rsource emf rfin 50
Rload rfout 0 50

* A charge tolerance of 0.3 pC lets the search take long steps, as in bench trim. Against the default the
* search ends on the same code, and the gain in the RF window moves by 0.009 dB, at 57% of the CPU time.
* The search needs bench trim's tolerances (see there), and noopiter as there. Gear at 1e-3 read the RF
* window's gain 0.31 dB low, and trapezoidal integration at 3e-4 ended the search at ff_hot_low on code
* 44 with fail raised, so only noopiter is new here.
.options method=gear reltol=1e-4 chgtol=3e-13 noopiter

.control
set num_threads=1
save i(Vsupply) v(icore) v(rfout) v(emf) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(adone) v(afail) v(sen)
tran 1n 0.716327u 0 1n
let isupply = -i(Vsupply)
* current before trim, once the reset code has settled and before the search's first step (as bench trim)
meas tran iq_untrimmed avg v(icore) from=48n to=64n
meas tran iq_trimmed avg v(icore) from=0.65u to=0.7u
meas tran idd avg isupply from=0.65u to=0.7u
meas tran done_v find v(adone) at=0.695u
meas tran search_end when v(adone)=0.6 rise=1
let search_us = 1e6 * search_end
echo "search_us = $&search_us"
meas tran fail_v find v(afail) at=0.695u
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
let iq_untrimmed_ma = 1e3 * iq_untrimmed
let iq_trimmed_ma = 1e3 * iq_trimmed
let idd_ma = 1e3 * idd
echo "code = $&code"
echo "done = $&done"
echo "fail = $&fail"
echo "iq_untrimmed_ma = $&iq_untrimmed_ma"
echo "iq_trimmed_ma = $&iq_trimmed_ma"
echo "idd_ma = $&idd_ma"
let out = v(rfout)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata system.txt out emf
.endc
.end
