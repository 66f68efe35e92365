* replica_block: pa_replica on a core-like bias diode, tester current on iref
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* core bias diode, four cells at 2.0 mA
Ibias vdd vg 2m
XMB vg vg 0 0 sg13_hv_nmos w=384u l=0.45u ng=32

* tester reference, 4 mA sunk
Iref iref 0 4m

* sense enable high until 20 us, then low
Ven sen 0 PWL(0 {vdd} 20u {vdd} 20.1u 0)
Ren sen sense_enh 1k

X1 vg vg vg vg 0 0 0 0 iref sense_enh vrep vref vddr 0 pa_replica

* same replica with its drain straight at VDD, as a core idles
XMI1 ncas vg 0 0 sg13_hv_nmos w=768u l=0.45u ng=64
XMI2 ndi vdd ncas 0 sg13_hv_nmos w=1152u l=0.45u ng=96
Vmi vdd ndi 0

.control
set num_threads=1
save vddr#branch vmi#branch vrep vref vg
tran 20n 40u
meas tran ion avg vddr#branch from=15u to=20u
meas tran ioff avg vddr#branch from=35u to=40u
meas tran vrep_on avg v(vrep) from=15u to=20u
meas tran vref_on avg v(vref) from=15u to=20u
meas tran vg_on avg v(vg) from=15u to=20u
meas tran iideal avg vmi#branch from=15u to=20u
* the reference resistor shares the cell's VDD, so the 4 mA is taken off
let irep_ma = (-ion - 4m)*1e3
let irep_off_ua = (-ioff - 4m)*1e6
let irep_drain_error_pct = 100*((-ion - 4m)/iideal - 1)
let vrep = vrep_on
let vref = vref_on
let vg_v = vg_on
echo "irep_ma = $&irep_ma"
echo "vrep = $&vrep"
echo "vref = $&vref"
echo "vg_v = $&vg_v"
echo "irep_off_ua = $&irep_off_ua"
echo "irep_drain_error_pct = $&irep_drain_error_pct"
.endc
.end
