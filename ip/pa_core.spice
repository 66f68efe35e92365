* pa_core: differential cascode class-AB core with bias mirror and trim DAC
.subckt pa_core outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd vss

* input pair
XMINP drainp inp vss vss sg13_hv_nmos w=2400u l=0.45u ng=200 ; 25 mA idle per side at Vgs 0.89 V
XMINN drainn inn vss vss sg13_hv_nmos w=2400u l=0.45u ng=200 ; 25 mA idle per side at Vgs 0.89 V

* cascodes
XMCP outp cascode drainp vss sg13_hv_nmos w=3600u l=0.45u ng=300 ; 250 mA peak with 0.6 V stack
XMCN outn cascode drainn vss sg13_hv_nmos w=3600u l=0.45u ng=300 ; 250 mA peak with 0.6 V stack

* cascode gate
XRCAS vdd cascode vss rppd w=4u l=2u ; damps the gate decoupling loop
XCCAS1 cascode vss cap_cmim w=60u l=60u ; 5.4 pF, ground for the second harmonic
XCCAS2 cascode vss cap_cmim w=60u l=60u ; 5.4 pF, ground for the second harmonic

* bias diode
XMDIODE diodemid vg vss vss sg13_hv_nmos w=192u l=0.45u ng=16 ; 1/25 of both input devices
XMDCAS vg cascode diodemid vss sg13_hv_nmos w=288u l=0.45u ng=24 ; 1/25 of both cascodes, holds the diode drain at the input drain voltage

* gate bias decoupling
XCVG1 vg vss cap_cmim w=60u l=60u ; 5.4 pF unit
XCVG2 vg vss cap_cmim w=60u l=60u ; 5.4 pF unit
XCVG3 vg vss cap_cmim w=60u l=60u ; 5.4 pF unit
XCVG4 vg vss cap_cmim w=60u l=60u ; 5.4 pF unit

* DAC reference
XMREF ib ib vdd vdd sg13_hv_pmos w=120u l=1.5u ng=20 ; ten units for the 100 uA input

* fixed branch
XMFIX vg ib vdd vdd sg13_hv_pmos w=1440u l=1.5u ng=240 ; 120 units, 1.2 mA at code 0

* binary branches
XMB0 vg gate0 vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 ; one unit, 10 uA LSB at Vov 0.3 V
XMB1 vg gate1 vdd vdd sg13_hv_pmos w=24u l=1.5u ng=4 ; 2 units
XMB2 vg gate2 vdd vdd sg13_hv_pmos w=48u l=1.5u ng=8 ; 4 units
XMB3 vg gate3 vdd vdd sg13_hv_pmos w=96u l=1.5u ng=16 ; 8 units
XMB4 vg gate4 vdd vdd sg13_hv_pmos w=192u l=1.5u ng=32 ; 16 units
XMB5 vg gate5 vdd vdd sg13_hv_pmos w=384u l=1.5u ng=64 ; 32 units
XMB6 vg gate6 vdd vdd sg13_hv_pmos w=768u l=1.5u ng=128 ; 64 units
XMB7 vg gate7 vdd vdd sg13_hv_pmos w=1536u l=1.5u ng=256 ; 128 units

* branch gate switches
* The bits switch the mirror gates, not the drains, so no switch drop reaches the mirror.
XSN0 ib th0 gate0 vss sg13_hv_nmos w=2u l=0.45u ; passes the mirror gate, no DC current
XSP0 gate0 th0 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN1 ib th1 gate1 vss sg13_hv_nmos w=2u l=0.45u ; passes the mirror gate, no DC current
XSP1 gate1 th1 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN2 ib th2 gate2 vss sg13_hv_nmos w=2u l=0.45u ; passes the mirror gate, no DC current
XSP2 gate2 th2 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN3 ib th3 gate3 vss sg13_hv_nmos w=2u l=0.45u ; passes the mirror gate, no DC current
XSP3 gate3 th3 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN4 ib th4 gate4 vss sg13_hv_nmos w=2u l=0.45u ; passes the mirror gate, no DC current
XSP4 gate4 th4 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN5 ib th5 gate5 vss sg13_hv_nmos w=4u l=0.45u ; wider for the larger gate load
XSP5 gate5 th5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN6 ib th6 gate6 vss sg13_hv_nmos w=4u l=0.45u ; wider for the larger gate load
XSP6 gate6 th6 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off
XSN7 ib th7 gate7 vss sg13_hv_nmos w=8u l=0.45u ; wider for the MSB gate load
XSP7 gate7 th7 vdd vdd sg13_hv_pmos w=2u l=0.45u ; pulls the gate off

* wire loads
Cwoutp outp vss 150f ; wire load estimate
Cwoutn outn vss 150f ; wire load estimate
Cwinp inp vss 100f ; wire load estimate
Cwinn inn vss 100f ; wire load estimate

.ends pa_core
