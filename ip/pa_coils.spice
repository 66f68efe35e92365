* Coil models: input balun, interstage transformers and the parallel-series combining transformer
*
* Every coil is a lumped inductor with a series resistor that gives its Q at 2.45 GHz, so its DC resistance
* is pessimistic. A centre-tapped coil is two halves in series. Its halves couple by k_half, and each half
* carries k * sqrt((1 + k_half) / 2) to a whole coil, so that the whole coil couples by k.
*
* Geometry of the combiner. The secondary is one loop drawn as two halves, S1 and S2, side by side in the
* die's plane. P1 and P2 are interleaved with S1, and P3 and P4 with S2. On a line through the four
* primaries their centres sit at 0, 1, 2 and 3 pitches, and the centres of S1 and S2 at 0.5 and 2.5.
* Coils in one half share their turns' area, so they couple strongly and in the same sense:
*   k(P, own half of S) = 0.8
*   k(P1, P2) = k(P3, P4) = 0.45  (must exceed 2 k^2 - 1 = 0.28, or the matrix is not positive definite)
* Coils in different halves are coplanar neighbours, whose return flux opposes, so their coupling is negative
* and falls as the cube of the centre distance d, from -0.06 at one pitch:
*   k = -0.06 (1 pitch / d)^3
*   P2-P3 (d 1) -0.06, P1-P3 and P2-P4 (d 2) -0.0075, P1-P4 (d 3) -0.0022,
*   P2-S2 and P3-S1 (d 1.5) -0.0178, P1-S2 and P4-S1 (d 2.5) -0.0038, S1-S2 (d 2) -0.0075
* A primary is one turn, whose opposite halves couple by k_half = 0.3. A half of S is one turn too, so
* S1 and S2 are not split further.

* combiner constants
.param psct_lp=0.8n psct_qp=11.6 psct_ls=3.8n psct_qs=9 psct_f=2.45g
.param psct_khalf=0.3 psct_kown=0.8 psct_kpair=0.45 psct_kedge=-0.06
.param psct_lh={psct_lp / (2 * (1 + psct_khalf))}
.param psct_rh={3.14159265 * psct_f * psct_lp / psct_qp}
.param psct_lsh={psct_ls / (2 * (1 - 0.0075))}
.param psct_rsh={3.14159265 * psct_f * psct_ls / psct_qs}
.param psct_khs={psct_kown * sqrt((1 + psct_khalf) / 2)}
.param psct_khh={psct_kpair * (1 + psct_khalf) / 2}
.param psct_kfar1={psct_kedge * sqrt((1 + psct_khalf) / 2) / 3.375}
.param psct_kfar2={psct_kedge * sqrt((1 + psct_khalf) / 2) / 15.625}
.param psct_kx1={psct_kedge * (1 + psct_khalf) / 2}
.param psct_kx2={psct_kedge * (1 + psct_khalf) / 2 / 8}
.param psct_kx3={psct_kedge * (1 + psct_khalf) / 2 / 27}

* Parallel-series combining transformer
* Primaries feed the cores' drains through their centre taps (ct1 to ct4). The secondary runs from rfout
* through S1 and S2 to vss. The primaries' tuning capacitors and the centre taps' feeds are in pa_output.
.subckt pa_psct p1p p1n p2p p2n p3p p3n p4p p4n ct1 ct2 ct3 ct4 rfout vss
* primary halves
L1a p1p n1a {psct_lh}
R1a n1a ct1 {psct_rh}
L1b ct1 n1b {psct_lh}
R1b n1b p1n {psct_rh}
L2a p2p n2a {psct_lh}
R2a n2a ct2 {psct_rh}
L2b ct2 n2b {psct_lh}
R2b n2b p2n {psct_rh}
L3a p3p n3a {psct_lh}
R3a n3a ct3 {psct_rh}
L3b ct3 n3b {psct_lh}
R3b n3b p3n {psct_rh}
L4a p4p n4a {psct_lh}
R4a n4a ct4 {psct_rh}
L4b ct4 n4b {psct_lh}
R4b n4b p4n {psct_rh}

* secondary halves
LS1 rfout ns1 {psct_lsh}
RS1 ns1 mid {psct_rsh}
LS2 mid ns2 {psct_lsh}
RS2 ns2 vss {psct_rsh}

* halves of one primary
K1ab L1a L1b {psct_khalf}
K2ab L2a L2b {psct_khalf}
K3ab L3a L3b {psct_khalf}
K4ab L4a L4b {psct_khalf}

* primaries to their own half of the secondary
K1aS L1a LS1 {psct_khs}
K1bS L1b LS1 {psct_khs}
K2aS L2a LS1 {psct_khs}
K2bS L2b LS1 {psct_khs}
K3aS L3a LS2 {psct_khs}
K3bS L3b LS2 {psct_khs}
K4aS L4a LS2 {psct_khs}
K4bS L4b LS2 {psct_khs}

* interleaved pairs
K12aa L1a L2a {psct_khh}
K12ab L1a L2b {psct_khh}
K12ba L1b L2a {psct_khh}
K12bb L1b L2b {psct_khh}
K34aa L3a L4a {psct_khh}
K34ab L3a L4b {psct_khh}
K34ba L3b L4a {psct_khh}
K34bb L3b L4b {psct_khh}

* across the halves, one pitch
K23aa L2a L3a {psct_kx1}
K23ab L2a L3b {psct_kx1}
K23ba L2b L3a {psct_kx1}
K23bb L2b L3b {psct_kx1}

* across the halves, two pitches
K13aa L1a L3a {psct_kx2}
K13ab L1a L3b {psct_kx2}
K13ba L1b L3a {psct_kx2}
K13bb L1b L3b {psct_kx2}
K24aa L2a L4a {psct_kx2}
K24ab L2a L4b {psct_kx2}
K24ba L2b L4a {psct_kx2}
K24bb L2b L4b {psct_kx2}

* across the halves, three pitches
K14aa L1a L4a {psct_kx3}
K14ab L1a L4b {psct_kx3}
K14ba L1b L4a {psct_kx3}
K14bb L1b L4b {psct_kx3}

* primaries to the far half of the secondary, 1.5 and 2.5 pitches
K2aS2 L2a LS2 {psct_kfar1}
K2bS2 L2b LS2 {psct_kfar1}
K3aS1 L3a LS1 {psct_kfar1}
K3bS1 L3b LS1 {psct_kfar1}
K1aS2 L1a LS2 {psct_kfar2}
K1bS2 L1b LS2 {psct_kfar2}
K4aS1 L4a LS1 {psct_kfar2}
K4bS1 L4b LS1 {psct_kfar2}

* halves of the secondary, two pitches
KS12 LS1 LS2 -0.0075
.ends pa_psct

* centre-tap feed line
.param feed_l=0.5n feed_r=0.15

* Centre-tap trap
* The drains' second harmonic is in phase at both ends of a primary, so it flows through both halves into
* the centre tap, where the carrier is at rest. Each centre tap has 7.3 pF of MIM to vss and takes VDD
* through a 0.5 nH feed line (TopMetal2, 50 um wide and 700 um long, 0.15 ohm). Above the feed's own
* resonance near 2.6 GHz the pair looks like 5.2 pF, which with the half-primary and the drain strap makes a
* series resonance at 4.9 GHz, so each drain sees a short at the second harmonic. With the centre taps tied
* straight to VDD the half-primaries resonated with the tuning MIM near 5.4 GHz, and into 150 ohm the drains
* peaked at 6.2 V with 1.3 V of second harmonic. The carrier's odd mode does not reach the centre taps.
* The feed and the trap's capacitor alone make a tank near 2.6 GHz with a Q near 54, which rang on every
* step of the cores' current: a mismatch sample's trim search stopped with "timestep too small" there. A
* 27 ohm rppd across the feed (Q near 3.3) damps it; it carries no DC, as the feed's 0.15 ohm shorts it.
.subckt pa_centre_tap ct vdd vss
XCCT ct vss cap_cmim w=70u l=70u
LFEED ct feed {feed_l}
RFEED feed vdd {feed_r}
* 20 um wide, 1.8 um long: 27 ohm at tt. Past the 1 dB point at ff_cold it carries 5.5 mA rms (9.7 mA
* peak), 0.28 mA per um of width against the 1.2 of the kit's process specification (section Rppd)
XRDAMP ct vdd vss rppd w=20u l=1.8u
.ends pa_centre_tap

* Output network: the combiner with the primaries' tuning capacitors and centre-tap traps
* Each drain has 4.1 pF of MIM to vss, which with the core's own 1.74 pF (differential) tunes its primary
* to a real load at 2.45 GHz. They sit drain to ground rather than across the primary because the
* primary's even-mode inductance (its halves in opposition) would otherwise resonate with the device
* capacitance near the second harmonic and lift the drains' second-harmonic swing.
.subckt pa_output p1p p1n p2p p2n p3p p3n p4p p4n vdd rfout vss
XPSCT p1p p1n p2p p2n p3p p3n p4p p4n ct1 ct2 ct3 ct4 rfout vss pa_psct

* centre-tap traps
XCT1 ct1 vdd vss pa_centre_tap
XCT2 ct2 vdd vss pa_centre_tap
XCT3 ct3 vdd vss pa_centre_tap
XCT4 ct4 vdd vss pa_centre_tap

* tuning capacitors
XC1p p1p vss cap_cmim w=52u l=52u
XC1n p1n vss cap_cmim w=52u l=52u
XC2p p2p vss cap_cmim w=52u l=52u
XC2n p2n vss cap_cmim w=52u l=52u
XC3p p3p vss cap_cmim w=52u l=52u
XC3n p3n vss cap_cmim w=52u l=52u
XC4p p4p vss cap_cmim w=52u l=52u
XC4n p4n vss cap_cmim w=52u l=52u

* odd-mode resistors
* When cores 1 and 2 swing against cores 3 and 4, S1 and S2 cancel in series, so the load does not damp
* the primaries, which then ring near 2.4 GHz on coil loss alone. Cores 1 and 4, and 2 and 3, sit in
* mirrored places and swing alike in the wanted mode, so 200 ohm between their like drains carries no
* current there and damps the halves' mode.
XRH14p p1p p4p vss rppd w=4u l=2.82u
XRH14n p1n p4n vss rppd w=4u l=2.82u
XRH23p p2p p3p vss rppd w=4u l=2.82u
XRH23n p2n p3n vss rppd w=4u l=2.82u
.ends pa_output

* Interstage transformers
* One transformer beside each core, their primaries in parallel on the driver's drains, so the driver
* sees the four gate pairs in parallel. Each is a stacked pair of one-turn coils with k = 0.8. They sit a
* core pitch apart, over three coil diameters, so their mutual coupling (below 0.005) is left out.
* The secondary tunes the drawn core's gates together with 1.5 pF of MIM across them. The gates'
* capacitance grows with drive, and a tank tuned by the gates alone detuned and took the driver's load
* with it, so the driver compressed first. The 2 nH primaries step the gate voltage down, so the driver
* sees a higher load and gains about 2 dB for the same current swing. 1.35 pF across the driver's drains
* tunes the primaries, and 400 ohm across them lowers the tank's Q, which else spans too narrow a band
* for the MIM's 10% at the ss and ff corners.
.param ist_lp=2.0n ist_ls=0.45n ist_q=10 ist_k=0.8 ist_khalf=0.3 ist_f=2.45g
.param ist_lph={ist_lp / (2 * (1 + ist_khalf))}
.param ist_lsh={ist_ls / (2 * (1 + ist_khalf))}
.param ist_rph={3.14159265 * ist_f * ist_lp / ist_q}
.param ist_rsh={3.14159265 * ist_f * ist_ls / ist_q}
.param ist_khs={ist_k * (1 + ist_khalf) / 2}

.subckt pa_stage_transformer dp dn vdd gp gn vg vss
LPa dp npa {ist_lph}
RPa npa vdd {ist_rph}
LPb vdd npb {ist_lph}
RPb npb dn {ist_rph}
LSa gp nsa {ist_lsh}
RSa nsa vg {ist_rsh}
LSb vg nsb {ist_lsh}
RSb nsb gn {ist_rsh}
KP LPa LPb {ist_khalf}
KS LSa LSb {ist_khalf}
KPaSa LPa LSa {ist_khs}
KPaSb LPa LSb {ist_khs}
KPbSa LPb LSa {ist_khs}
KPbSb LPb LSb {ist_khs}
XCGATE gp gn cap_cmim w=32u l=32u
.ends pa_stage_transformer

.subckt pa_interstage dp dn vdd g1p g1n vg1 g2p g2n vg2 g3p g3n vg3 g4p g4n vg4 vss
XT1 dp dn vdd g1p g1n vg1 vss pa_stage_transformer
XT2 dp dn vdd g2p g2n vg2 vss pa_stage_transformer
XT3 dp dn vdd g3p g3n vg3 vss pa_stage_transformer
XT4 dp dn vdd g4p g4n vg4 vss pa_stage_transformer
XCD dp dn cap_cmim w=30u l=30u
XRDD dp dn vss rppd w=4u l=5.9u
.ends pa_interstage

* Input balun
* A single-ended primary from rfin to vss and a centre-tapped secondary to the driver's gates, whose centre
* tap takes the driver bias vbd. Stacked one-turn coils with k = 0.8. The driver's gate capacitance nearly
* doubles as a gate swings from 0.5 to 1.0 V, which detuned a tank tuned by the gates alone and compressed
* the input by 1.1 dB at 4 dBm. 1.94 pF of MIM across the gates holds about half of the tank's capacitance,
* so the tank stays tuned with drive. The primary is tuned by 2.6 pF of MIM to a match near -18 dB at
* 2.45 GHz.
.param bal_lp=0.58n bal_ls=0.565n bal_q=10 bal_k=0.8 bal_khalf=0.3 bal_f=2.45g
.param bal_lsh={bal_ls / (2 * (1 + bal_khalf))}
.param bal_rp={2 * 3.14159265 * bal_f * bal_lp / bal_q}
.param bal_rsh={3.14159265 * bal_f * bal_ls / bal_q}
.param bal_khs={bal_k * sqrt((1 + bal_khalf) / 2)}

.subckt pa_balun rfin inp inn vbd vss
LP rfin np {bal_lp}
RP np vss {bal_rp}
LSa inp nsa {bal_lsh}
RSa nsa vbd {bal_rsh}
LSb vbd nsb {bal_lsh}
RSb nsb inn {bal_rsh}
KS LSa LSb {bal_khalf}
KPSa LP LSa {bal_khs}
KPSb LP LSb {bal_khs}
XCP rfin vss cap_cmim w=40.8u l=40.8u
XCG inp inn cap_cmim w=36u l=36u
.ends pa_balun
