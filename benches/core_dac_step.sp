* core_dac_step: settling of one pa_core's idle current after trim code steps

* supply
Vsupply vdd 0 {vdd}

* unit current through a distribution mirror like pa_bias's
Iref 0 ndist 100u
XMD ndist ndist 0 0 sg13_hv_nmos w=96u l=3u ng=8
XMO ib ndist 0 0 sg13_hv_nmos w=96u l=3u ng=8
Cwib ib 0 300f ; wire load estimate

* code 0, then 128, 64, 78 and 79 at 100, 500, 900 and 1300 ns
* Bit 6 rising with bit 7 falling at 500 ns is the major carry.
Vbit0 code0 0 PWL(0 0 1300n 0 1300.2n {vdd})
Vbit1 code1 0 PWL(0 0 900n 0 900.2n {vdd})
Vbit2 code2 0 PWL(0 0 900n 0 900.2n {vdd})
Vbit3 code3 0 PWL(0 0 900n 0 900.2n {vdd})
Vbit4 code4 0 0
Vbit5 code5 0 0
Vbit6 code6 0 PWL(0 0 500n 0 500.2n {vdd})
Vbit7 code7 0 PWL(0 0 100n 0 100.2n {vdd} 500n {vdd} 500.2n 0)
Rbit0 code0 th0 1k
Rbit1 code1 th1 1k
Rbit2 code2 th2 1k
Rbit3 code3 th3 1k
Rbit4 code4 th4 1k
Rbit5 code5 th5 1k
Rbit6 code6 th6 1k
Rbit7 code7 th7 1k

* drain feed, coil DC resistance
Vsensep vdd feedp 0
Vsensen vdd feedn 0
Rcoilp feedp outp 0.2
Rcoiln feedn outn 0.2

* secondary DC resistance
Rsecp vg inp 3
Rsecn vg inn 3

Xcore outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 pa_core

.options method=gear reltol=1e-4

.control
set num_threads=1
save vg ib vsensep#branch vsensen#branch
tran 0.1n 1700n
let idle = i(vsensep) + i(vsensen)

* final value of each step from the last 40 ns before the next
meas tran final128 avg idle from=460n to=500n
meas tran final64 avg idle from=860n to=900n
meas tran final78 avg idle from=1260n to=1300n
meas tran final79 avg idle from=1660n to=1700n

* last exit from the 0.1% band
let error128 = abs(idle / final128 - 1)
let error64 = abs(idle / final64 - 1)
let error79 = abs(idle / final79 - 1)
meas tran exit128 when error128=1e-3 fall=last from=100n to=500n
meas tran exit64 when error64=1e-3 fall=last from=500n to=900n
meas tran exit79 when error79=1e-3 fall=last from=1300n to=1700n

let settle_ns_0_128 = (exit128 - 100n) * 1e9
let settle_ns_128_64 = (exit64 - 500n) * 1e9
let settle_ns_78_79 = (exit79 - 1300n) * 1e9
let idle_code78_ma = final78 * 1000
let step_78_79_ma = (final79 - final78) * 1000
echo "settle_ns_0_128 = $&settle_ns_0_128"
echo "settle_ns_128_64 = $&settle_ns_128_64"
echo "settle_ns_78_79 = $&settle_ns_78_79"
echo "idle_code78_ma = $&idle_code78_ma"
echo "step_78_79_ma = $&step_78_79_ma"
.endc

.end
