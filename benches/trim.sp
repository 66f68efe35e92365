Quiescent-current trim: bias path, replica, comparator and the SAR logic searching at the corner

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.include $ROOT/benches/die_search.spice

* RF ports terminated, no drive
Rsource rfin 0 50
Rload rfout 0 50

* A charge tolerance of 0.3 pC lets the search's slow stretches take long steps. Against the default, every
* corner and all 20 mismatch samples end on the same code with the trimmed current within 0.001 points, at
* under half of the CPU time (78 against 167 CPU-seconds for the search at 27 C, tt).
* Plain Newton never finds this operating point at any corner, so noopiter goes straight to gmin stepping,
* which lands on the same point 100 iterations sooner. Looser tolerances moved codes: at a relative
* tolerance of 5e-4 or more, or a looser truncation factor (xtrtol), the search at ff_hot_low ended on 44
* where 1e-4, 2e-4 and 5e-5 all end on 43, and at 1e-3 sample 18 at tt ended on 84 against 83.
.options method=gear reltol=1e-4 chgtol=3e-13 noopiter

.control
set num_threads=1
save i(Vsupply) v(icore) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(adone) v(afail) v(sen) v(cclk)
+ v(xtop.vg1) v(xtop.vrep) v(xtop.vref)
tran 1n 0.7u
let icore = v(icore)
let isupply = -i(Vsupply)

* current before trim
* The logic's outputs are 0 at the operating point, so every run starts at code 0, and at ss_hot the cores
* finish their step to the reset code near 44 ns. The search's first code step comes with sense_en at 66 ns,
* so the untrimmed current is read in between. The drift is the window's second half against its first, in
* percent of the target.
meas tran iq_untrimmed avg icore from=48n to=64n
meas tran iq_early avg icore from=48n to=56n
meas tran iq_late avg icore from=56n to=64n

meas tran iq_trimmed avg icore from=0.65u to=0.7u
meas tran idd avg isupply from=0.65u to=0.7u
meas tran done_v find v(adone) at=0.695u
meas tran search_end when v(adone)=0.5 rise=1
let search_us = 1e6 * search_end
echo "search_us = $&search_us"
meas tran fail_v find v(afail) at=0.695u
meas tran sen_v find v(sen) at=0.695u
let code = 0
let weight = 128
foreach bit t7 t6 t5 t4 t3 t2 t1 t0
  meas tran bit_v find v($bit) at=0.695u
  if bit_v gt 0.5
    let code = code + weight
  end
  let weight = weight / 2
end

* settling before each strobe
* Core 1's VG and the replica's sense voltage should be flat over the last 5 ns before each strobe, the first
* one after sense_en as well as those after a DAC step. We print the largest move over the eight bits and the
* first check, which every search makes, and VG's largest swing between sense_en and the first strobe.
let sense = v(xtop.vref) - v(xtop.vrep)
meas tran sense_on when v(sen)=0.5 rise=1
meas tran vg_before find v(xtop.vg1) at=$&sense_on
let vg_drift = 0
let sense_drift = 0
let vg_kick = 0
let strobe = 1
while strobe le 9
  meas tran t_strobe when v(cclk)=0.5 rise=$&strobe
  let t_early = t_strobe - 5n
  meas tran vg_at find v(xtop.vg1) at=$&t_strobe
  meas tran vg_early find v(xtop.vg1) at=$&t_early
  meas tran sense_at find sense at=$&t_strobe
  meas tran sense_early find sense at=$&t_early
  if abs(vg_at - vg_early) gt vg_drift
    let vg_drift = abs(vg_at - vg_early)
  end
  if abs(sense_at - sense_early) gt sense_drift
    let sense_drift = abs(sense_at - sense_early)
  end
  if strobe eq 1
    meas tran vg_low min v(xtop.vg1) from=$&sense_on to=$&t_strobe
    meas tran vg_high max v(xtop.vg1) from=$&sense_on to=$&t_strobe
    let vg_kick = vg_high - vg_before
    if vg_before - vg_low gt vg_kick
      let vg_kick = vg_low - vg_before
    end
    let first_strobe_ns = 1e9 * (t_strobe - sense_on)
  end
  let strobe = strobe + 1
end
let vg_drift_mv = 1e3 * vg_drift
let sense_drift_mv = 1e3 * sense_drift
let vg_kick_mv = 1e3 * vg_kick

let target = 0.2
let iq_error_pct = 100 * (iq_trimmed / target - 1)
let iq_untrimmed_pct = 100 * (iq_untrimmed / target - 1)
let iq_untrimmed_drift_pct = 100 * (iq_late - iq_early) / target
let code_margin_lsb = code
if 255 - code lt code_margin_lsb
  let code_margin_lsb = 255 - code
end
let done = done_v gt 0.5
let fail = fail_v gt 0.5
let iq_trimmed_ma = 1e3 * iq_trimmed
let iq_untrimmed_ma = 1e3 * iq_untrimmed
let idd_ma = 1e3 * idd
echo "code = $&code"
echo "done = $&done"
echo "fail = $&fail"
echo "iq_untrimmed_ma = $&iq_untrimmed_ma"
echo "iq_trimmed_ma = $&iq_trimmed_ma"
echo "iq_untrimmed_pct = $&iq_untrimmed_pct"
echo "iq_untrimmed_drift_pct = $&iq_untrimmed_drift_pct"
echo "iq_error_pct = $&iq_error_pct"
echo "code_margin_lsb = $&code_margin_lsb"
echo "idd_ma = $&idd_ma"
echo "first_strobe_ns = $&first_strobe_ns"
echo "vg_kick_mv = $&vg_kick_mv"
echo "vg_drift_mv = $&vg_drift_mv"
echo "sense_drift_mv = $&sense_drift_mv"
.endc
.end
