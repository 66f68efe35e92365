* PSCT power amplifier, analog top level
* Decks include this file and ip/pa_coils.spice; the blocks come from their own files.

.subckt pa_top rfin rfout vdd vss vddd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_en cmp_clk
+ cmp_out iref

* RF chain
XBALUN rfin dinp dinn vbd vss pa_balun
XDRIVER doutp doutn dinp dinn vbd vdd vss pa_driver
XSTAGE doutp doutn vdd g1p g1n vg1 g2p g2n vg2 g3p g3n vg3 g4p g4n vg4 vss pa_interstage
XCORE1 o1p o1n g1p g1n vg1 ib1 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss pa_core
XCORE2 o2p o2n g2p g2n vg2 ib2 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss pa_core
XCORE3 o3p o3n g3p g3n vg3 ib3 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss pa_core
XCORE4 o4p o4n g4p g4n vg4 ib4 th0 th1 th2 th3 th4 th5 th6 th7 vdd vss pa_core
XOUT o1p o1n o2p o2n o3p o3n o4p o4n vdd rfout vss pa_output

* bias and trim
XBIAS ib1 ib2 ib3 ib4 vbd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 sense_en
+ th0 th1 th2 th3 th4 th5 th6 th7 sense_enh vdd vddd vss pa_bias
XREPLICA vg1 vg2 vg3 vg4 iref sense_enh vrep iref vdd vss pa_replica
XCOMPARATOR iref vrep cmp_clk cmp_out vdd vddd vss pa_comparator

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
