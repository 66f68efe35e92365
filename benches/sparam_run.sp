S-parameters at a fixed trim code, 50 ohm ports

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

* trim code, set by the bench script
.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=0
.include $ROOT/benches/die_mission.spice

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 651 1g 7.5g
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s11r s11i s21r s21i s12r s12i s22r s22i
.endc
.end
