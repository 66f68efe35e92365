* bias_block: unit currents and driver DAC of pa_bias
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* code 78, then 0 from 40 us, then 255 from 60 us
Vt0 ts0 0 PWL(0 0 40u 0 40.001u 0 60u 0 60.001u {vddd})
Rt0 ts0 t0 1k
Vt1 ts1 0 PWL(0 {vddd} 40u {vddd} 40.001u 0 60u 0 60.001u {vddd})
Rt1 ts1 t1 1k
Vt2 ts2 0 PWL(0 {vddd} 40u {vddd} 40.001u 0 60u 0 60.001u {vddd})
Rt2 ts2 t2 1k
Vt3 ts3 0 PWL(0 {vddd} 40u {vddd} 40.001u 0 60u 0 60.001u {vddd})
Rt3 ts3 t3 1k
Vt4 ts4 0 PWL(0 0 40u 0 40.001u 0 60u 0 60.001u {vddd})
Rt4 ts4 t4 1k
Vt5 ts5 0 PWL(0 0 40u 0 40.001u 0 60u 0 60.001u {vddd})
Rt5 ts5 t5 1k
Vt6 ts6 0 PWL(0 {vddd} 40u {vddd} 40.001u 0 60u 0 60.001u {vddd})
Rt6 ts6 t6 1k
Vt7 ts7 0 PWL(0 0 40u 0 40.001u 0 60u 0 60.001u {vddd})
Rt7 ts7 t7 1k
Vsen ssen 0 0
Rsen ssen sense_en 1k

X1 ib1 ib2 ib3 ib4 vbd t0 t1 t2 t3 t4 t5 t6 t7 sense_en th0 th1 th2 th3 th4 th5 th6 th7 sense_enh vdd vddd 0 pa_bias

* core bias diodes on the unit outputs
Vm1 nl1 ib1 0
XL1 nl1 nl1 vdd vdd sg13_hv_pmos w=20u l=1u
Vm2 nl2 ib2 0
XL2 nl2 nl2 vdd vdd sg13_hv_pmos w=20u l=1u
Vm3 nl3 ib3 0
XL3 nl3 nl3 vdd vdd sg13_hv_pmos w=20u l=1u
Vm4 nl4 ib4 0
XL4 nl4 nl4 vdd vdd sg13_hv_pmos w=20u l=1u

* driver bias diode
Vmd vbd nd 0
XLD nd nd 0 0 sg13_hv_nmos w=100u l=0.45u ng=10

.control
set num_threads=1
save vm1#branch vm2#branch vm3#branch vm4#branch vmd#branch vdd#branch ib1 vbd
tran 20n 80u
meas tran i1 avg vm1#branch from=30u to=40u
meas tran i2 avg vm2#branch from=30u to=40u
meas tran i3 avg vm3#branch from=30u to=40u
meas tran i4 avg vm4#branch from=30u to=40u
meas tran i78 avg vmd#branch from=30u to=40u
meas tran i0 avg vmd#branch from=50u to=60u
meas tran i255 avg vmd#branch from=70u to=80u
meas tran vib avg v(ib1) from=30u to=40u
meas tran vvbd avg v(vbd) from=30u to=40u
meas tran idd avg vdd#branch from=30u to=40u
let iu_ua = i1*1e6
let iu2_ua = i2*1e6
let iu3_ua = i3*1e6
let iu4_ua = i4*1e6
let ivbd_ma = i78*1e3
let ivbd_code0_ma = i0*1e3
let ivbd_code255_ma = i255*1e3
let vib1_v = vib
let vbd_v = vvbd
let idd_ma = -idd*1e3
echo "iu_ua = $&iu_ua"
echo "iu2_ua = $&iu2_ua"
echo "iu3_ua = $&iu3_ua"
echo "iu4_ua = $&iu4_ua"
echo "ivbd_ma = $&ivbd_ma"
echo "ivbd_code0_ma = $&ivbd_code0_ma"
echo "ivbd_code255_ma = $&ivbd_code255_ma"
echo "vib1_v = $&vib1_v"
echo "vbd_v = $&vbd_v"
echo "idd_ma = $&idd_ma"
.endc
.end
