* core_dc: idle current of one pa_core against its trim code

.param code=78

* supply and bias
Vsupply vdd 0 {vdd}
Iunit ib 0 100u
Rshunt ib 0 100Meg

* trim code with a driver resistance
Vbit0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vbit1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vbit2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vbit3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vbit4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vbit5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vbit6 code6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vbit7 code7 0 {vdd*floor(code/128)}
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
save vg vsensep#branch vsensen#branch
let idle = vector(5)
let gate = vector(5)
let index = 0
foreach level 0 78 255 127 128
  alterparam code = $level
  reset
  tran 2n 600n
  meas tran idlep avg i(vsensep) from=400n to=600n
  meas tran idlen avg i(vsensen) from=400n to=600n
  meas tran vgate avg v(vg) from=400n to=600n
  let idle[index] = (idlep + idlen) * 1000
  let gate[index] = vgate
  let index = index + 1
end

let idle0 = idle[0]
let idle78 = idle[1]
let idle255 = idle[2]
let ratio0 = idle0 / 30
let ratio78 = idle78 / 50
let ratio255 = idle255 / 95
let lsb = (idle255 - idle0) / 255
let msbstep = (idle[4] - idle[3]) / lsb
let vg78 = gate[1]
echo "idle_code0_ma = $&idle0"
echo "idle_code78_ma = $&idle78"
echo "idle_code255_ma = $&idle255"
echo "ratio_code0 = $&ratio0"
echo "ratio_code78 = $&ratio78"
echo "ratio_code255 = $&ratio255"
echo "msb_step_lsb = $&msbstep"
echo "vg_code78_v = $&vg78"
.endc

.end
