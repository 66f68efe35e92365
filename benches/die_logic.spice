* Die on its tester with the trim logic behind bridges, IREF left to the including deck

.include supplies.spice

XTOP rfin rfout vdd 0 vddd t7 t6 t5 t4 t3 t2 t1 t0 sen cclk cmpout iref pa_top

* trim logic in Icarus behind bridges
* Tester signals reach the logic through an input bridge; the logic drives the die's pins at VDDD with
* 200 ps edges through 100 ohm.
Vreset rstv 0 PWL(0 0 20n 0 20.2n {vddd})
Vstart startv 0 PWL(0 0 40n 0 40.2n {vddd} 100n {vddd} 100.2n 0)
Vsearch searchv 0 {vddd}
Rcmpload cmpout 0 1meg
.model tester_in adc_bridge in_low=0.45 in_high=0.65
Ain [rstv startv searchv cmpout] [drst dstart dsearch dcmp] tester_in
.model trim_clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg]
Aclock 0 dclk trim_clock
.model low_bit d_pulldown
Atrimin0 dti0 low_bit
Atrimin1 dti1 low_bit
Atrimin2 dti2 low_bit
Atrimin3 dti3 low_bit
Atrimin4 dti4 low_bit
Atrimin5 dti5 low_bit
Atrimin6 dti6 low_bit
Atrimin7 dti7 low_bit
Areadload dreadload low_bit
Areadshift dreadshift low_bit
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_trim.vvp"]
Alogic [dclk drst dstart dcmp dti7 dti6 dti5 dti4 dti3 dti2 dti1 dti0 dsearch dreadload dreadshift]
+ [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 do7 do6 do5 do4 do3 do2 do1 do0 ddone dfail dsen dcclk dread] trim_logic
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p
Aout [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dsen dcclk ddone dfail]
+ [a7 a6 a5 a4 a3 a2 a1 a0 asen acclk adone afail] logic_out
R7 a7 t7 100
R6 a6 t6 100
R5 a5 t5 100
R4 a4 t4 100
R3 a3 t3 100
R2 a2 t2 100
R1 a1 t1 100
R0 a0 t0 100
Rsen asen sen 100
Rcclk acclk cclk 100

