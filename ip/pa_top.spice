* PSCT power amplifier, analog top level
* Decks include this file and ip/pa_coils.spice; the blocks come from their own files.

* core straps and leads
* Estimated from the drawn core, which the capacitance-only extraction cannot see. Drains: the
* TopMetal2 straps, 0.063 ohm a side at 2.45 GHz with skin effect and 0.04 nH, and 134 um of 16 um
* TopMetal2 lead to the primary, 0.069 nH. Gates: the Metal5 straps, 0.38 ohm a side, and 134 um of
* Metal5 lead to the secondary, 0.073 nH. The model's block benches use the same figures.
.param strap_rdrain=0.063 strap_ldrain=0.11n strap_rgate=0.38 strap_lgate=0.073n
.param core_trunk=14m

.subckt pa_top rfin rfout vdd vss vddd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_en cmp_clk
+ cmp_out iref

* RF chain
XBALUN rfin dinp dinn vbd vss pa_balun
XDRIVER doutp doutn dinp dinn vbd vdd vss pa_driver
XSTAGE doutp doutn vdd g1p g1n vg1 g2p g2n vg2 g3p g3n vg3 g4p g4n vg4 vss pa_interstage
XCORE1 d1p d1n i1p i1n vg1 ib1 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss1 pa_core
XCORE2 d2p d2n i2p i2n vg2 ib2 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss2 pa_core
XCORE3 d3p d3n i3p i3n vg3 ib3 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss3 pa_core
XCORE4 d4p d4n i4p i4n vg4 ib4 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss4 pa_core

* core straps and leads, per side (the parameters above the subcircuit)
Rdrain1p d1p dl1p {strap_rdrain}
Ldrain1p dl1p o1p {strap_ldrain}
Rdrain1n d1n dl1n {strap_rdrain}
Ldrain1n dl1n o1n {strap_ldrain}
Rgate1p g1p gl1p {strap_rgate}
Lgate1p gl1p i1p {strap_lgate}
Rgate1n g1n gl1n {strap_rgate}
Lgate1n gl1n i1n {strap_lgate}
Rdrain2p d2p dl2p {strap_rdrain}
Ldrain2p dl2p o2p {strap_ldrain}
Rdrain2n d2n dl2n {strap_rdrain}
Ldrain2n dl2n o2n {strap_ldrain}
Rgate2p g2p gl2p {strap_rgate}
Lgate2p gl2p i2p {strap_lgate}
Rgate2n g2n gl2n {strap_rgate}
Lgate2n gl2n i2n {strap_lgate}
Rdrain3p d3p dl3p {strap_rdrain}
Ldrain3p dl3p o3p {strap_ldrain}
Rdrain3n d3n dl3n {strap_rdrain}
Ldrain3n dl3n o3n {strap_ldrain}
Rgate3p g3p gl3p {strap_rgate}
Lgate3p gl3p i3p {strap_lgate}
Rgate3n g3n gl3n {strap_rgate}
Lgate3n gl3n i3n {strap_lgate}
Rdrain4p d4p dl4p {strap_rdrain}
Ldrain4p dl4p o4p {strap_ldrain}
Rdrain4n d4n dl4n {strap_rdrain}
Ldrain4n dl4n o4n {strap_ldrain}
Rgate4p g4p gl4p {strap_rgate}
Lgate4p gl4p i4p {strap_lgate}
Rgate4n g4n gl4n {strap_rgate}
Lgate4n gl4n i4n {strap_lgate}
XOUT o1p o1n o2p o2n o3p o3n o4p o4n vdd rfout vss pa_output

* core source meshes
* The extraction joins every source of a core at its one VSS port, so the drawn trunks are added here.
* A core returns 54 mA at the trim target (50 mA of cells, 3.7 mA of bias and dump diodes) down ten
* 7.8 um TopMetal1 trunks (0.018 ohm/sq) into band A, from cells 29 to 169 um away, with the top band
* tying the trunks together. That puts the cells' mean source 0.75 mV above band A, or 14 mohm. We take
* the die's ground as meeting band A along its whole length. Fed at the VSS pin alone, band A would add
* another 2.2 mV. The model's core block uses the same figure (parameter core_trunk, above the subcircuit).
Rmesh1 vss1 vss {core_trunk}
Rmesh2 vss2 vss {core_trunk}
Rmesh3 vss3 vss {core_trunk}
Rmesh4 vss4 vss {core_trunk}

* bias and trim
XBIAS ib1 ib2 ib3 ib4 vbd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 sense_en
+ th0 th1 th2 th3 th4 th5 th6 th7 sense_enh vdd vddd vss pa_bias
XREPLICA vg1 vg2 vg3 vg4 return1 return2 return3 return4 iref sense_enh vrep vref vdd vss pa_replica
XCOMPARATOR vref vrep cmp_clk cmp_out vdd vddd vss pa_comparator

* replica source returns
* Each pair of replica cells returns to its own core's VSS pin, on band A at the foot of the diode column,
* because the drawn core has no port at the diodes themselves. Every line is 41.7 squares of TopMetal1
* (6 um wide and 250 um long, 0.75 ohm), so the pair's 1 mA drops the same 0.75 mV as the core's trunks
* and the replica's sources follow the cells' mean. A longer route must widen to keep its squares.
Rreturn1 return1 vss 0.75
Rreturn2 return2 vss 0.75
Rreturn3 return3 vss 0.75
Rreturn4 return4 vss 0.75

* supply decoupling
* Four units of 37 pF beside the cores close their second-harmonic current on the die. The bond wire
* would ring with them and with the bank below near 0.3 GHz, so the bank's 900 pF sits behind 1 ohm,
* which damps the ring to a Q near 2 and lets a drive step settle within a few cycles.
XDEC1 vdd vss cap_cmim w=157u l=157u
XDEC2 vdd vss cap_cmim w=157u l=157u
XDEC3 vdd vss cap_cmim w=157u l=157u
XDEC4 vdd vss cap_cmim w=157u l=157u

* damped bank, twelve 75 pF units each behind 12 ohm
XRDAMP1 vdd damp1 vss rppd w=40u l=1.6u
XCDAMP1 damp1 vss cap_cmim w=224u l=224u
XRDAMP2 vdd damp2 vss rppd w=40u l=1.6u
XCDAMP2 damp2 vss cap_cmim w=224u l=224u
XRDAMP3 vdd damp3 vss rppd w=40u l=1.6u
XCDAMP3 damp3 vss cap_cmim w=224u l=224u
XRDAMP4 vdd damp4 vss rppd w=40u l=1.6u
XCDAMP4 damp4 vss cap_cmim w=224u l=224u
XRDAMP5 vdd damp5 vss rppd w=40u l=1.6u
XCDAMP5 damp5 vss cap_cmim w=224u l=224u
XRDAMP6 vdd damp6 vss rppd w=40u l=1.6u
XCDAMP6 damp6 vss cap_cmim w=224u l=224u
XRDAMP7 vdd damp7 vss rppd w=40u l=1.6u
XCDAMP7 damp7 vss cap_cmim w=224u l=224u
XRDAMP8 vdd damp8 vss rppd w=40u l=1.6u
XCDAMP8 damp8 vss cap_cmim w=224u l=224u
XRDAMP9 vdd damp9 vss rppd w=40u l=1.6u
XCDAMP9 damp9 vss cap_cmim w=224u l=224u
XRDAMP10 vdd damp10 vss rppd w=40u l=1.6u
XCDAMP10 damp10 vss cap_cmim w=224u l=224u
XRDAMP11 vdd damp11 vss rppd w=40u l=1.6u
XCDAMP11 damp11 vss cap_cmim w=224u l=224u
XRDAMP12 vdd damp12 vss rppd w=40u l=1.6u
XCDAMP12 damp12 vss cap_cmim w=224u l=224u
XDECD vddd vss cap_cmim w=50u l=50u
.ends pa_top
