* 2.45 GHz cascode differential class-AB driver
.subckt pa_driver outp outn inp inn vbd vdd vss

* The kit model adds a fixed gate resistance of about 35 ohm to every instance, so each device is given as
* its drawn 10 um fingers, one instance each, with m counting fingers times 50 um cells. Junctions are the
* drawn ones per finger. The driver is not drawn, so the model's own wiring allowance (pre_layout) stays.

* input device, plus side
XMP xp inp vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=350 ad=2.2p pd=12.44u as=2.2p ps=12.44u ; 70 cells of 5 fingers, near 5 uA/um idle for class AB

* cascode, plus side
XCP outp vcas xp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=400 ad=1.9p pd=10.38u as=2.2p ps=12.44u ; 40 cells of 10 fingers keep the input out of triode at 200 mA peak

* input device, minus side
XMN xn inn vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=350 ad=2.2p pd=12.44u as=2.2p ps=12.44u ; 70 cells of 5 fingers, near 5 uA/um idle for class AB

* cascode, minus side
XCN outn vcas xn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=400 ad=1.9p pd=10.38u as=2.2p ps=12.44u ; 40 cells of 10 fingers keep the input out of triode at 200 mA peak

* bias diode, 4 cells against 70 a side
XMD vbd vbd vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=20 ad=2.2p pd=12.44u as=2.2p ps=12.44u ; 1.0 mA sets 17.5 mA a side

* centre-tap decoupling
XCB1 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB2 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB3 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB4 vbd vss cap_cmim w=70u l=70u ; 29 pF in all

* cascode gate
XRC vdd vcas vss rppd w=26u l=1u ; 10 ohm damps the decoupling against the supply lead
XCC vcas vss cap_cmim w=40u l=40u ; 2.4 pF holds the gate at AC ground

.ends
