Model block: one core's gate admittance and its interstage transformer's primary admittance at idle

.include $ROOT/ip/pa_coils.spice
.include $ROOT/ip/pa_top.spice

* trim code, and the core's load at its combiner port in parallel form, set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=1
.param rload=19 lfeed=2n rfeed=0.53 cload=0.1p

.include model_core_die.spice

* primary driven straight from a differential source about its centre tap
Vprimaryp dp vdd dc 0 ac 0.5
Vprimaryn dn vdd dc 0 ac 0.5 180

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let vgate = v(i1p) - v(i1n)
let ygate = i(vgatep) / vgate
let yprimary = -i(vprimaryp) / (v(dp) - v(dn))
let transfer = vgate / (v(dp) - v(dn))
let ygate_re = real(ygate)
let ygate_im = imag(ygate)
let yprimary_re = real(yprimary)
let yprimary_im = imag(yprimary)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
echo "ygate_re = $&ygate_re"
echo "ygate_im = $&ygate_im"
echo "yprimary_re = $&yprimary_re"
echo "yprimary_im = $&yprimary_im"
echo "transfer_re = $&transfer_re"
echo "transfer_im = $&transfer_im"
.endc
.end
