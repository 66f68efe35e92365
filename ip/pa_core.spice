* pa_core: differential cascode class-AB core with bias mirror and trim DAC
.subckt pa_core outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd vss

* input and cascode units
* Each side is 25 unit cells (input 96u, cascode 144u), never one wide device, because the
* kit puts one fixed bulk resistance in every instance and a single wide device then loses
* most of its drain power in it at 2.45 GHz.

XMINP1 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP1 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP2 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP2 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP3 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP3 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP4 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP4 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP5 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP5 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP6 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP6 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP7 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP7 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP8 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP8 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP9 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP9 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP10 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP10 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP11 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP11 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP12 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP12 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP13 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP13 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP14 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP14 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP15 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP15 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP16 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP16 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP17 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP17 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP18 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP18 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP19 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP19 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP20 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP20 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP21 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP21 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP22 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP22 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP23 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP23 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP24 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP24 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINP25 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCP25 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak

XMINN1 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN1 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN2 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN2 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN3 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN3 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN4 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN4 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN5 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN5 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN6 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN6 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN7 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN7 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN8 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN8 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN9 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN9 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN10 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN10 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN11 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN11 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN12 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN12 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN13 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN13 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN14 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN14 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN15 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN15 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN16 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN16 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN17 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN17 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN18 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN18 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN19 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN19 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN20 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN20 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN21 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN21 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN22 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN22 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN23 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN23 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN24 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN24 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak
XMINN25 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; unit cell input, 1 mA idle
XMCN25 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; unit cell cascode, 10 mA peak

* cascode gate
XRCAS vdd cascode vss rppd w=4u l=2u ; damps the gate decoupling loop
XCCAS1 cascode vss cap_cmim w=60u l=60u ; 5.4 pF, ground for the second harmonic
XCCAS2 cascode vss cap_cmim w=60u l=60u ; 5.4 pF, ground for the second harmonic

* bias diode
XMDIODE1 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; two input units, 1/25 of the core
XMDIODE2 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; two input units, 1/25 of the core
XMDCAS1 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; two cascode units, matches the input drain voltage
XMDCAS2 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; two cascode units, matches the input drain voltage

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
