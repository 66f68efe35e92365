* pa_comparator: StrongARM comparator with clock level shifter, SR latch and VDDD output
.subckt pa_comparator inp inn clk out vdd vddd vss

* clock level shifter, VDDD to VDD
XMCI clkb clk vddd vddd sg13_hv_pmos w=4u l=0.45u ; input inverter on VDDD
XMCJ clkb clk vss vss sg13_hv_nmos w=2u l=0.45u ; input inverter on VDDD
XMC1 nc1 clk vss vss sg13_hv_nmos w=8u l=0.45u ; beats MC3 at VDDD 1.08 V
XMC2 nc2 clkb vss vss sg13_hv_nmos w=8u l=0.45u ; beats MC4 at VDDD 1.08 V
XMC3 nc1 nc2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; cross-coupled load
XMC4 nc2 nc1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; cross-coupled load
XMC5 nck nc2 vdd vdd sg13_hv_pmos w=4u l=0.45u ; buffer
XMC6 nck nc2 vss vss sg13_hv_nmos w=2u l=0.45u ; buffer
XMC7 clkh nck vdd vdd sg13_hv_pmos w=24u l=0.45u ng=2 ; drives tail and precharge gates
XMC8 clkh nck vss vss sg13_hv_nmos w=12u l=0.45u ; drives tail and precharge gates

* StrongARM core
* The tail is a current source, not a plain switch. A switched tail drives
* the input pair at about 0.8 V overdrive, where its gain is too low to hide
* the latch's mismatch and the kit's 3 nm length mismatch of the pair.
XRT1 vdd nrt vss rppd w=1u l=73u ; 38 kohm total, 25 uA bias
XRT2 nrt nbias vss rppd w=1u l=73u ; 38 kohm total, 25 uA bias
XMBD nbias nbias vss vss sg13_hv_nmos w=10u l=1u ; tail mirror diode
XMCS ntail2 nbias vss vss sg13_hv_nmos w=200u l=1u ng=20 ; 500 uA tail, 20 times the diode
XMT ntail clkh ntail2 vss sg13_hv_nmos w=40u l=0.45u ng=4 ; tail switch
XM1 na inp ntail vss sg13_hv_nmos w=280u l=1u ng=28 ; 280 um2, 0.59 mV pair offset from Avt
XM2 nb inn ntail vss sg13_hv_nmos w=280u l=1u ng=28 ; 280 um2, 0.59 mV pair offset from Avt
XM3 nx1 nx2 na vss sg13_hv_nmos w=10u l=0.45u ; latch
XM4 nx2 nx1 nb vss sg13_hv_nmos w=10u l=0.45u ; latch
XM5 nx1 nx2 vdd vdd sg13_hv_pmos w=10u l=0.45u ; latch
XM6 nx2 nx1 vdd vdd sg13_hv_pmos w=10u l=0.45u ; latch

* precharge
XMR1 nx1 clkh vdd vdd sg13_hv_pmos w=4u l=0.45u ; output reset
XMR2 nx2 clkh vdd vdd sg13_hv_pmos w=4u l=0.45u ; output reset
XMR3 na clkh vdd vdd sg13_hv_pmos w=8u l=0.45u ; clears the input pair drains
XMR4 nb clkh vdd vdd sg13_hv_pmos w=8u l=0.45u ; clears the input pair drains

* output buffers
* Equal inverters isolate the latch nodes from the SR latch, whose input load
* depends on its state and otherwise favours the previous decision.
XMB1 nset nx1 vdd vdd sg13_hv_pmos w=2u l=0.45u ; buffer
XMB2 nset nx1 vss vss sg13_hv_nmos w=1u l=0.45u ; buffer
XMB3 nrst nx2 vdd vdd sg13_hv_pmos w=2u l=0.45u ; buffer
XMB4 nrst nx2 vss vss sg13_hv_nmos w=1u l=0.45u ; buffer

* NOR SR latch, q high when inp won
XMS1 ns1 nrst vdd vdd sg13_hv_pmos w=4u l=0.45u ; NOR stack
XMS2 nq nqb ns1 vdd sg13_hv_pmos w=4u l=0.45u ; NOR stack
XMS3 nq nrst vss vss sg13_hv_nmos w=1u l=0.45u ; NOR pull-down
XMS4 nq nqb vss vss sg13_hv_nmos w=1u l=0.45u ; NOR pull-down
XMS5 ns2 nset vdd vdd sg13_hv_pmos w=4u l=0.45u ; NOR stack
XMS6 nqb nq ns2 vdd sg13_hv_pmos w=4u l=0.45u ; NOR stack
XMS7 nqb nset vss vss sg13_hv_nmos w=1u l=0.45u ; NOR pull-down
XMS8 nqb nq vss vss sg13_hv_nmos w=1u l=0.45u ; NOR pull-down

* output stage on VDDD
* The first inverter's gate swings to VDD, which turns its PMOS hard off at
* VDDD, so no separate down-shifter is needed.
XMO1 noutb nq vddd vddd sg13_hv_pmos w=4u l=0.45u ; VDD input, VDDD output
XMO2 noutb nq vss vss sg13_hv_nmos w=2u l=0.45u ; VDD input, VDDD output
XMO3 out noutb vddd vddd sg13_hv_pmos w=8u l=0.45u ; output driver
XMO4 out noutb vss vss sg13_hv_nmos w=4u l=0.45u ; output driver

Cw1 clkh vss 30f ; wire load estimate
Cw2 nx1 vss 5f ; wire load estimate
Cw3 nx2 vss 5f ; wire load estimate
.ends pa_comparator
