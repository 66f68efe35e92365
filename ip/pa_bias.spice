* pa_bias: temperature-compensated constant-gm reference, unit currents, driver DAC, level shifters
.subckt pa_bias ib1 ib2 ib3 ib4 vbd t0 t1 t2 t3 t4 t5 t6 t7 sense_en th0 th1 th2 th3 th4 th5 th6 th7 sense_enh vdd vddd vss

* constant-gm core, K = 4
XMN1 ngate ngate vss vss sg13_hv_nmos w=40u l=2u ng=4 ; 100 uA at Vov 0.3 V
XMN2 pgate ngate nsrc vss sg13_hv_nmos w=160u l=2u ng=16 ; four times MN1
XMP1 ngate pgate vdd vdd sg13_hv_pmos w=90u l=2u ng=9 ; 100 uA at Vov 0.4 V
XMP2 pgate pgate vdd vdd sg13_hv_pmos w=90u l=2u ng=9 ; matches MP1

* degeneration, rsil against rppd
* About half the resistance is rsil. Its rise over temperature cancels the
* mobility's fall and leaves the current flat within 2% from -40 to 85 C.
* A larger rsil share overcompensates, because these devices sit near
* moderate inversion where the current follows mobility only in part.
XR1 nsrc nr1 vss rsil w=1u l=23.4u ; positive TC part
XR2 nr1 nr2 vss rsil w=1u l=23.4u ; positive TC part
XR3 nr2 nr3 vss rsil w=1u l=23.4u ; positive TC part
XR4 nr3 nr4 vss rsil w=1u l=23.4u ; positive TC part
XR5 nr4 vss vss rppd w=2u l=4.9u ; low TC part

* start-up
XMS1 nstart vss vdd vdd sg13_hv_pmos w=0.5u l=20u ; weak pull-up, about 1 uA
XMS2 nstart ngate vss vss sg13_hv_nmos w=4u l=1u ; releases start-up once ngate rises
XMS3 pgate nstart vss vss sg13_hv_nmos w=2u l=1u ; pulls pgate down while the core is off

* distribution diode and unit outputs
XMP3 ndist pgate vdd vdd sg13_hv_pmos w=90u l=2u ng=9 ; copy of the core current
XMD ndist ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; Vov 0.25 V, area for matching
XMO1 ib1 ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; 100 uA unit, matches MD
XMO2 ib2 ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; 100 uA unit, matches MD
XMO3 ib3 ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; 100 uA unit, matches MD
XMO4 ib4 ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; 100 uA unit, matches MD

* DAC reference diode
* The DAC gates hang on their own diode so code steps do not kick the core.
XMO5 pdac ndist vss vss sg13_hv_nmos w=96u l=3u ng=8 ; 100 uA into the DAC diode
XMPD pdac pdac vdd vdd sg13_hv_pmos w=91.5u l=2u ng=9 ; DAC diode, 100 uA, trimmed for the DAC scale
XCD pdac vdd cap_cmim w=20u l=20u ; holds pdac during code steps

* driver DAC, gate switched
XMF vbd pdac vdd vdd sg13_hv_pmos w=540u l=2u ng=118 ; fixed 0.6 mA
XMB0 vbd ng0 vdd vdd sg13_hv_pmos w=4.588u l=2u ng=1 ; LSB 5.1 uA
XMB1 vbd ng1 vdd vdd sg13_hv_pmos w=9.176u l=2u ng=2 ; 10.2 uA
XMB2 vbd ng2 vdd vdd sg13_hv_pmos w=18.35u l=2u ng=4 ; 20.4 uA
XMB3 vbd ng3 vdd vdd sg13_hv_pmos w=36.70u l=2u ng=8 ; 40.8 uA
XMB4 vbd ng4 vdd vdd sg13_hv_pmos w=73.41u l=2u ng=16 ; 81.6 uA
XMB5 vbd ng5 vdd vdd sg13_hv_pmos w=146.8u l=2u ng=32 ; 163 uA
XMB6 vbd ng6 vdd vdd sg13_hv_pmos w=293.6u l=2u ng=64 ; 326 uA
XMB7 vbd ng7 vdd vdd sg13_hv_pmos w=587.3u l=2u ng=128 ; MSB 653 uA

* DAC gate switches
XSN0 ng0 th0 pdac vss sg13_hv_nmos w=1u l=0.45u ; gate switch
XSP0 ng0 thb0 pdac vdd sg13_hv_pmos w=1u l=0.45u ; gate switch
XSU0 ng0 th0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; off pull-up
XSN1 ng1 th1 pdac vss sg13_hv_nmos w=1u l=0.45u ; gate switch
XSP1 ng1 thb1 pdac vdd sg13_hv_pmos w=1u l=0.45u ; gate switch
XSU1 ng1 th1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; off pull-up
XSN2 ng2 th2 pdac vss sg13_hv_nmos w=1u l=0.45u ; gate switch
XSP2 ng2 thb2 pdac vdd sg13_hv_pmos w=1u l=0.45u ; gate switch
XSU2 ng2 th2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; off pull-up
XSN3 ng3 th3 pdac vss sg13_hv_nmos w=1u l=0.45u ; gate switch
XSP3 ng3 thb3 pdac vdd sg13_hv_pmos w=1u l=0.45u ; gate switch
XSU3 ng3 th3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; off pull-up
XSN4 ng4 th4 pdac vss sg13_hv_nmos w=2u l=0.45u ; gate switch
XSP4 ng4 thb4 pdac vdd sg13_hv_pmos w=2u l=0.45u ; gate switch
XSU4 ng4 th4 vdd vdd sg13_hv_pmos w=2u l=0.45u ; off pull-up
XSN5 ng5 th5 pdac vss sg13_hv_nmos w=2u l=0.45u ; gate switch
XSP5 ng5 thb5 pdac vdd sg13_hv_pmos w=2u l=0.45u ; gate switch
XSU5 ng5 th5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; off pull-up
XSN6 ng6 th6 pdac vss sg13_hv_nmos w=4u l=0.45u ; larger gate load
XSP6 ng6 thb6 pdac vdd sg13_hv_pmos w=4u l=0.45u ; larger gate load
XSU6 ng6 th6 vdd vdd sg13_hv_pmos w=4u l=0.45u ; larger gate load
XSN7 ng7 th7 pdac vss sg13_hv_nmos w=4u l=0.45u ; larger gate load
XSP7 ng7 thb7 pdac vdd sg13_hv_pmos w=4u l=0.45u ; larger gate load
XSU7 ng7 th7 vdd vdd sg13_hv_pmos w=4u l=0.45u ; larger gate load

* VDDD-absent detector
* With VDDD at 0, npd_raw is pulled to VDD and every shifter is forced to its
* low state, so the code reads 0 and the replica stays off.
XMDP npd_raw vss vdd vdd sg13_hv_pmos w=0.5u l=20u ; weak pull-up, about 1 uA
XMDN npd_raw vddd vss vss sg13_hv_nmos w=2u l=1u ; overrides MDP once VDDD is up
XMDC npd_raw vdd cap_cmim w=5u l=5u ; follows the VDD ramp
XMIP1 npdb npd_raw vdd vdd sg13_hv_pmos w=1u l=0.45u ; buffer
XMIN1 npdb npd_raw vss vss sg13_hv_nmos w=1u l=0.45u ; buffer
XMIP2 npd npdb vdd vdd sg13_hv_pmos w=2u l=0.45u ; buffer
XMIN2 npd npdb vss vss sg13_hv_nmos w=1u l=0.45u ; buffer

* level shifters
XL0 t0 th0 thb0 npd vdd vddd vss pa_bias_shift
XL1 t1 th1 thb1 npd vdd vddd vss pa_bias_shift
XL2 t2 th2 thb2 npd vdd vddd vss pa_bias_shift
XL3 t3 th3 thb3 npd vdd vddd vss pa_bias_shift
XL4 t4 th4 thb4 npd vdd vddd vss pa_bias_shift
XL5 t5 th5 thb5 npd vdd vddd vss pa_bias_shift
XL6 t6 th6 thb6 npd vdd vddd vss pa_bias_shift
XL7 t7 th7 thb7 npd vdd vddd vss pa_bias_shift
XLS sense_en sense_enh sense_enb npd vdd vddd vss pa_bias_shift

Cw1 pgate vss 50f ; wire load estimate
Cw2 ndist vss 100f ; wire load estimate
Cw3 pdac vss 100f ; wire load estimate
Cw4 vbd vss 100f ; wire load estimate
.ends pa_bias

* VDDD to VDD level shifter, held low by pd
.subckt pa_bias_shift in out outb pd vdd vddd vss
XMIP inb in vddd vddd sg13_hv_pmos w=2u l=0.45u ; input inverter on VDDD
XMIN inb in vss vss sg13_hv_nmos w=1u l=0.45u ; input inverter on VDDD
XMN1 nx1 in vss vss sg13_hv_nmos w=4u l=0.45u ; beats MP1 at VDDD 1.08 V
XMN2 nx2 inb vss vss sg13_hv_nmos w=4u l=0.45u ; beats MP2 at VDDD 1.08 V
XMN3 nx2 pd vss vss sg13_hv_nmos w=4u l=0.45u ; forces the low state
XMP1 nx1 nx2 vdd vdd sg13_hv_pmos w=0.5u l=1u ; weak cross-coupled load
XMP2 nx2 nx1 vdd vdd sg13_hv_pmos w=0.5u l=1u ; weak cross-coupled load
XMOP out nx1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; output inverter
XMON out nx1 vss vss sg13_hv_nmos w=1u l=0.45u ; output inverter
XMBP outb out vdd vdd sg13_hv_pmos w=2u l=0.45u ; complement for the DAC switch
XMBN outb out vss vss sg13_hv_nmos w=1u l=0.45u ; complement for the DAC switch

* power-up steering
* The caps pull nx1 up with VDD and nx2 down, so the latch powers up in
* its low state before the detector is out of subthreshold. XC3 keeps the
* drain-to-well coupling of the ramp off the output.
XC1 nx1 vdd cap_cmim w=5u l=5u ; 37 fF against the 1 fF latch nodes
XC2 nx2 vss cap_cmim w=5u l=5u ; 37 fF against the 1 fF latch nodes
XC3 out vss cap_cmim w=7u l=7u ; holds out against the well coupling of the ramp
.ends pa_bias_shift
