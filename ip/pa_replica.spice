* pa_replica: 1/50 cascode replica of the four cores with matched rppd sense resistors
.subckt pa_replica vg1 vg2 vg3 vg4 source1 source2 source3 source4 iref sense_enh vrep vref vdd vss

* replica input cells
* Eight of the cores' own cells against their 400, two on each core's VG, so the replica follows the sum of the
* four cores and their diodes, DACs and distribution mirrors drop out of the trim error. The gates stay on VG
* and sense_enh switches the cascode, because a switch in series with the gates passed VG far too slowly at
* ss_cold. The cells are separate instances since the kit draws its 3 nm length mismatch once per instance,
* whatever m is. Each pair's sources leave on a port of their own, which pa_top returns to that core's VSS.
XMR1 ncas vg1 source1 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 1
XMR2 ncas vg1 source1 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 1
XMR3 ncas vg2 source2 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 2
XMR4 ncas vg2 source2 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 2
XMR5 ncas vg3 source3 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 3
XMR6 ncas vg3 source3 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 3
XMR7 ncas vg4 source4 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 4
XMR8 ncas vg4 source4 vss sg13_hv_nmos w=96u l=0.45u ng=8 ; core input cell on core 4

* cascode, gate at VDD while sensing as in the core
XMC ndrain ncasg ncas vss sg13_hv_nmos w=144u l=0.45u ng=12 m=8 ; 8 core cascode cells

* cascode gate driver
* A full-swing inverter pair on VDD, since the cascode gate only needs VDD or VSS. Turning the replica on,
* together with the search's first code step, moves VG by 23 to 28 mV, and VG is flat again well before the
* first strobe 70 ns later.
XMIP nenb sense_enh vdd vdd sg13_hv_pmos w=2u l=0.45u ; enable inverter
XMIN nenb sense_enh vss vss sg13_hv_nmos w=1u l=0.45u ; enable inverter
XMDP ncasg nenb vdd vdd sg13_hv_pmos w=8u l=0.45u ; cascode gate to VDD
XMDN ncasg nenb vss vss sg13_hv_nmos w=4u l=0.45u ; cascode gate to VSS, replica off

* sense resistors, 98.6 ohm each
* Both sides are built from the same 8u x 24u unit, to be placed interleaved
* in one array. Each unit carries 0.5 mA.
XRA1 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA2 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA3 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA4 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA5 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA6 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA7 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRA8 vdd ndrain vss rppd w=8u l=24u ; replica unit
XRB1 vdd iref vss rppd w=8u l=24u ; reference unit
XRB2 vdd iref vss rppd w=8u l=24u ; reference unit
XRB3 vdd iref vss rppd w=8u l=24u ; reference unit
XRB4 vdd iref vss rppd w=8u l=24u ; reference unit
XRB5 vdd iref vss rppd w=8u l=24u ; reference unit
XRB6 vdd iref vss rppd w=8u l=24u ; reference unit
XRB7 vdd iref vss rppd w=8u l=24u ; reference unit
XRB8 vdd iref vss rppd w=8u l=24u ; reference unit

* Kelvin taps to the comparator
* Each tap is about 1 kohm into 2 pF of MIM, equal on both sides, so the comparator's kickback at every
* strobe lands on the same on-chip RC at each input. The tester's capacitance on the IREF pin sits behind its
* tap, where it cannot hold one input still while the other moves. The taps carry only gate current, so vrep
* and vref read the resistor ends without the drop of the 4 mA wiring.
XRK1 ndrain vrep vss rppd w=4u l=15u ; sense tap
XRK2 iref vref vss rppd w=4u l=15u ; sense tap
XCK1 vrep vss cap_cmim w=36u l=36u ; kickback reservoir
XCK2 vref vss cap_cmim w=36u l=36u ; kickback reservoir

Cw1 vg1 vss 50f ; wire load estimate
Cw4 vg2 vss 50f ; wire load estimate
Cw5 vg3 vss 50f ; wire load estimate
Cw6 vg4 vss 50f ; wire load estimate
Cw2 ndrain vss 100f ; wire load estimate
Cw3 ncasg vss 50f ; wire load estimate
.ends pa_replica
