* pa_core: differential cascode class-AB core with bias mirror and trim DAC
.subckt pa_core outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd vss

* input and cascode cells
* Each side is 50 unit cells of 8 input and 12 cascode fingers, 12 um each. Every finger is one
* instance of the kit's device, as the layout extracts it, because the model puts a fixed gate
* resistance in every instance. m counts fingers times cells and passes to the model's multiplier.
* Junctions are the drawn ones per finger, with shared diffusions halved: outer diffusions are
* sources, so the drains are all inner. pre_layout=0 drops the model's own wiring allowance, as the
* extraction does.

XMINP drainp inp vss vss sg13_hv_nmos w=12u l=0.45u ng=1 m=400 ad=2.28p pd=12.38u as=2.73p ps=15.455u pre_layout=0 ; 50 cells of 8 fingers, 0.5 mA idle a cell
XMCP outp cascode drainp vss sg13_hv_nmos w=12u l=0.45u ng=1 m=600 ad=2.28p pd=12.38u as=2.58p ps=14.43u pre_layout=0 ; 50 cells of 12 fingers, 6 mA peak a cell at 0.6 V

XMINN drainn inn vss vss sg13_hv_nmos w=12u l=0.45u ng=1 m=400 ad=2.28p pd=12.38u as=2.73p ps=15.455u pre_layout=0 ; 50 cells of 8 fingers, 0.5 mA idle a cell
XMCN outn cascode drainn vss sg13_hv_nmos w=12u l=0.45u ng=1 m=600 ad=2.28p pd=12.38u as=2.58p ps=14.43u pre_layout=0 ; 50 cells of 12 fingers, 6 mA peak a cell at 0.6 V

* cascode gate
XRCAS vdd cascode vss rppd w=52u l=1u ; 5 ohm damps the decoupling against the supply lead and follows a supply step in 0.1 ns
XCCAS1 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS2 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS3 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS4 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return

* bias diode, 4 cells against 100
XMDIODE diodemid vg vss vss sg13_hv_nmos w=12u l=0.45u ng=1 m=32 ad=2.28p pd=12.38u as=2.73p ps=15.455u pre_layout=0 ; 4 input cells, 1/25 of the core
XMDCAS vg cascode diodemid vss sg13_hv_nmos w=12u l=0.45u ng=1 m=48 ad=2.28p pd=12.38u as=2.58p ps=14.43u pre_layout=0 ; copies the input drain voltage

* gate bias decoupling
XCVG1 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG2 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG3 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG4 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles

* DAC reference, 100 uA
XMREF ib ib vdd vdd sg13_hv_pmos w=120u l=1.5u ng=20 ; 10 units, Vov 0.3 V

* fixed branch, 1.16 mA
* The branch is 116 units, not 120, because the diode's drain sits below the input drains
* at low codes and the core then runs about 4% above its ratio.
XMFIX fixed ib vdd vdd sg13_hv_pmos w=1392u l=1.5u ng=232 ; 116 units
XSFIX vg vss fixed vdd sg13_hv_pmos w=464u l=0.45u ng=58 ; always on, keeps the fixed drain off vg

* binary branches, 10 uA a unit
* Every branch gate stays on ib and its bit steers the drain current to vg or to the dump.
* Switching the gates would move up to 16 pF of gate charge onto ib, which its 100 uA
* diode takes about 60 ns to recover.
XMB0 branch0 ib vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 ; one unit, sigma near 0.4 percent
XMB1 branch1 ib vdd vdd sg13_hv_pmos w=24u l=1.5u ng=4 ; 2 units
XMB2 branch2 ib vdd vdd sg13_hv_pmos w=48u l=1.5u ng=8 ; 4 units
XMB3 branch3 ib vdd vdd sg13_hv_pmos w=96u l=1.5u ng=16 ; 8 units
XMB4 branch4 ib vdd vdd sg13_hv_pmos w=192u l=1.5u ng=32 ; 16 units
XMB5 branch5 ib vdd vdd sg13_hv_pmos w=384u l=1.5u ng=64 ; 32 units
XMB6 branch6 ib vdd vdd sg13_hv_pmos w=768u l=1.5u ng=128 ; 64 units
XMB7 branch7 ib vdd vdd sg13_hv_pmos w=1536u l=1.5u ng=256 ; 128 units

* steering switches
* The switches have their gates at 0 V and their bulk at VDD. The body effect lifts their
* threshold above vg, so they stay saturated and hold every branch drain near 1.13 V
* whichever way the current goes. The mirror drains then barely move on a code step.
XSV0 vg steer0 branch0 vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; scaled with the branch
XSD0 dump spill0 branch0 vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; equal to its vg switch
XSV1 vg steer1 branch1 vdd sg13_hv_pmos w=8u l=0.45u ng=1 ; scaled with the branch
XSD1 dump spill1 branch1 vdd sg13_hv_pmos w=8u l=0.45u ng=1 ; equal to its vg switch
XSV2 vg steer2 branch2 vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; scaled with the branch
XSD2 dump spill2 branch2 vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; equal to its vg switch
XSV3 vg steer3 branch3 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; scaled with the branch
XSD3 dump spill3 branch3 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; equal to its vg switch
XSV4 vg steer4 branch4 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; scaled with the branch
XSD4 dump spill4 branch4 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; equal to its vg switch
XSV5 vg steer5 branch5 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; scaled with the branch
XSD5 dump spill5 branch5 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; equal to its vg switch
XSV6 vg steer6 branch6 vdd sg13_hv_pmos w=256u l=0.45u ng=32 ; scaled with the branch
XSD6 dump spill6 branch6 vdd sg13_hv_pmos w=256u l=0.45u ng=32 ; equal to its vg switch
XSV7 vg steer7 branch7 vdd sg13_hv_pmos w=512u l=0.45u ng=64 ; 2.5 uA/um in every bit, equal drain voltages
XSD7 dump spill7 branch7 vdd sg13_hv_pmos w=512u l=0.45u ng=64 ; equal to its vg switch

* switch drivers on VDD
* Each switch gate falls fast and rises slowly, and the steer inverter switches at a lower
* input level than the spill path, so the new switch closes before the old one opens.
* With a gap between them the branch drain jumps toward VDD and kicks ib.
XSTN0 steer0 th0 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP0 steer0 th0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN0 spillb0 th0 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP0 spillb0 th0 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN0 spill0 spillb0 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP0 spill0 spillb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN1 steer1 th1 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP1 steer1 th1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN1 spillb1 th1 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP1 spillb1 th1 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN1 spill1 spillb1 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP1 spill1 spillb1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN2 steer2 th2 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP2 steer2 th2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN2 spillb2 th2 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP2 spillb2 th2 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN2 spill2 spillb2 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP2 spill2 spillb2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN3 steer3 th3 vss vss sg13_hv_nmos w=2u l=0.45u ; fast fall turns the vg switch on
XSTP3 steer3 th3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN3 spillb3 th3 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP3 spillb3 th3 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN3 spill3 spillb3 vss vss sg13_hv_nmos w=2u l=0.45u ; fast fall turns the dump switch on
XSPP3 spill3 spillb3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN4 steer4 th4 vss vss sg13_hv_nmos w=4u l=0.45u ; fast fall turns the vg switch on
XSTP4 steer4 th4 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN4 spillb4 th4 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP4 spillb4 th4 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN4 spill4 spillb4 vss vss sg13_hv_nmos w=4u l=0.45u ; fast fall turns the dump switch on
XSPP4 spill4 spillb4 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN5 steer5 th5 vss vss sg13_hv_nmos w=8u l=0.45u ; fast fall turns the vg switch on
XSTP5 steer5 th5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; slow rise turns it off late
XSBN5 spillb5 th5 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP5 spillb5 th5 vdd vdd sg13_hv_pmos w=4u l=0.45u ; high threshold, acts first on a falling bit
XSPN5 spill5 spillb5 vss vss sg13_hv_nmos w=8u l=0.45u ; fast fall turns the dump switch on
XSPP5 spill5 spillb5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; slow rise turns it off late
XSTN6 steer6 th6 vss vss sg13_hv_nmos w=16u l=0.45u ; fast fall turns the vg switch on
XSTP6 steer6 th6 vdd vdd sg13_hv_pmos w=4u l=0.45u ; slow rise turns it off late
XSBN6 spillb6 th6 vss vss sg13_hv_nmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSBP6 spillb6 th6 vdd vdd sg13_hv_pmos w=8u l=0.45u ; high threshold, acts first on a falling bit
XSPN6 spill6 spillb6 vss vss sg13_hv_nmos w=16u l=0.45u ; fast fall turns the dump switch on
XSPP6 spill6 spillb6 vdd vdd sg13_hv_pmos w=4u l=0.45u ; slow rise turns it off late
XSTN7 steer7 th7 vss vss sg13_hv_nmos w=32u l=0.45u ; fast fall turns the vg switch on
XSTP7 steer7 th7 vdd vdd sg13_hv_pmos w=8u l=0.45u ; slow rise turns it off late
XSBN7 spillb7 th7 vss vss sg13_hv_nmos w=4u l=0.45u ; high threshold, acts first on a falling bit
XSBP7 spillb7 th7 vdd vdd sg13_hv_pmos w=16u l=0.45u ; high threshold, acts first on a falling bit
XSPN7 spill7 spillb7 vss vss sg13_hv_nmos w=32u l=0.45u ; fast fall turns the dump switch on
XSPP7 spill7 spillb7 vdd vdd sg13_hv_pmos w=8u l=0.45u ; slow rise turns it off late

* dump diode, copy of the bias diode
* It takes the unused branch current, 1.77 mA at code 78 and 2.55 mA at code 0, and
* tracks vg over corners.
XMDUMP dumpmid dump vss vss sg13_hv_nmos w=12u l=0.45u ng=1 m=32 ad=2.28p pd=12.38u as=2.73p ps=15.455u pre_layout=0 ; 4 input cells, as in the bias diode
XMDUMPC dump cascode dumpmid vss sg13_hv_nmos w=12u l=0.45u ng=1 m=48 ad=2.28p pd=12.38u as=2.58p ps=14.43u pre_layout=0 ; as in the bias diode

.ends pa_core
