* bias_startup: pa_bias start-up from a VDD ramp, with VDDD up and with VDDD at 0
.options method=gear reltol=1e-4

* 1 us supply ramps through 10 ohm
Vdd vdds 0 PWL(0 0 1u {vdd})
Rdd vdds vdd 10
Vddd vddds 0 PWL(0 0 1u {vddd})
Rddd vddds vddd 10
Vdd2 vdds2 0 PWL(0 0 1u {vdd})
Rdd2 vdds2 vdd2 10

* code 78 from VDDD-level drivers, sense off
Vhi hi 0 PWL(0 0 1u {vddd})
Rt0 0 t0 1k
Rt1 hi t1 1k
Rt2 hi t2 1k
Rt3 hi t3 1k
Rt4 0 t4 1k
Rt5 0 t5 1k
Rt6 hi t6 1k
Rt7 0 t7 1k
Rsen 0 sense_en 1k

* case 1: VDDD ramps with VDD
X1 ib1 ib2 ib3 ib4 vbd t0 t1 t2 t3 t4 t5 t6 t7 sense_en th0 th1 th2 th3 th4 th5 th6 th7 sense_enh vdd vddd 0 pa_bias
Vm1 nl1 ib1 0
XL1 nl1 nl1 vdd vdd sg13_hv_pmos w=20u l=1u
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=20u l=1u
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=20u l=1u
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=20u l=1u
XLD vbd vbd 0 0 sg13_hv_nmos w=100u l=0.45u ng=10

* case 2: VDDD held at 0, inputs at 0
X2 jb1 jb2 jb3 jb4 wbd 0 0 0 0 0 0 0 0 0 uh0 uh1 uh2 uh3 uh4 uh5 uh6 uh7 usenh vdd2 0 0 pa_bias
XK1 jb1 jb1 vdd2 vdd2 sg13_hv_pmos w=20u l=1u
XK2 jb2 jb2 vdd2 vdd2 sg13_hv_pmos w=20u l=1u
XK3 jb3 jb3 vdd2 vdd2 sg13_hv_pmos w=20u l=1u
XK4 jb4 jb4 vdd2 vdd2 sg13_hv_pmos w=20u l=1u
XKD wbd wbd 0 0 sg13_hv_nmos w=100u l=0.45u ng=10

.control
set num_threads=1
save vm1#branch uh0 uh1 uh2 uh3 uh4 uh5 uh6 uh7 usenh
tran 5n 20u
meas tran ifinal avg vm1#branch from=18u to=20u
let iu_err = abs(vm1#branch/ifinal - 1)
meas tran tsettle when iu_err=0.02 cross=last
let settle_us = tsettle*1e6
let iu_final_ua = ifinal*1e6
meas tran m0 max uh0 from=0 to=20u
meas tran m1 max uh1 from=0 to=20u
meas tran m2 max uh2 from=0 to=20u
meas tran m3 max uh3 from=0 to=20u
meas tran m4 max uh4 from=0 to=20u
meas tran m5 max uh5 from=0 to=20u
meas tran m6 max uh6 from=0 to=20u
meas tran m7 max uh7 from=0 to=20u
meas tran ms max usenh from=0 to=20u
let th_max_v = max(max(max(m0,m1),max(m2,m3)),max(max(m4,m5),max(m6,m7)))
let sense_enh_max_v = ms
echo "settle_us = $&settle_us"
echo "iu_final_ua = $&iu_final_ua"
echo "th_max_v = $&th_max_v"
echo "sense_enh_max_v = $&sense_enh_max_v"
.endc
.end
