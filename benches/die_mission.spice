* Die in mission mode: the tester drives the trim code (parameters bit7 to bit0) on the trim pins

.include supplies.spice

* trim pins driven by the tester in mission mode, replica off, comparator idle
Vt7 a7 0 {vddd * bit7}
Vt6 a6 0 {vddd * bit6}
Vt5 a5 0 {vddd * bit5}
Vt4 a4 0 {vddd * bit4}
Vt3 a3 0 {vddd * bit3}
Vt2 a2 0 {vddd * bit2}
Vt1 a1 0 {vddd * bit1}
Vt0 a0 0 {vddd * bit0}
R7 a7 t7 100
R6 a6 t6 100
R5 a5 t5 100
R4 a4 t4 100
R3 a3 t3 100
R2 a2 t2 100
R1 a1 t1 100
R0 a0 t0 100
Rsen sen 0 100
Rcclk cclk 0 100
Rcmpload cmpout 0 1meg

XTOP rfin rfout vdd 0 vddd t7 t6 t5 t4 t3 t2 t1 t0 sen cclk cmpout iref pa_top
