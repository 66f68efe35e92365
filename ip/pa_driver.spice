* 2.45 GHz cascode differential class-AB driver
.subckt pa_driver outp outn inp inn vbd vdd vss

* The kit model adds a fixed gate resistance of about 35 ohm to every instance, so each device
* is built from 50 um cells, given as m on the kit's device. One 3500 um instance would put a pole
* near 1 GHz in the gate.

* input device, plus side
XMP xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 m=70 ; 70 cells, 3500 um, near 5 uA/um idle for class AB

* cascode, plus side
XCP outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 m=40 ; 40 cells, 4000 um keeps the input out of triode at 200 mA peak

* input device, minus side
XMN xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 m=70 ; 70 cells, 3500 um, near 5 uA/um idle for class AB

* cascode, minus side
XCN outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 m=40 ; 40 cells, 4000 um keeps the input out of triode at 200 mA peak

* bias diode, 200 um against 3500 um a side
XMD vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5 m=4 ; 4 cells, 1/17.5 of a side, 1.0 mA sets 17.5 mA

* centre-tap decoupling
XCB1 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB2 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB3 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB4 vbd vss cap_cmim w=70u l=70u ; 29 pF in all

* cascode gate
XRC vdd vcas vss rppd w=2u l=4u ; about 0.5 kohm damps the gate loop
XCC vcas vss cap_cmim w=40u l=40u ; 2.4 pF holds the gate at AC ground

.ends
