* pa_replica: 1/12.5 cascode replica of one core with matched rppd sense resistors
.subckt pa_replica vg iref sense_enh vrep vref vdd vss

* replica cells
* Eight of the core's own cells against its 100, so each carries the same current at the same gate
* voltage and the same per-instance parasitics.
XMR ncas ngate vss vss sg13_hv_nmos w=96u l=0.45u ng=8 m=8 ; 8 input cells as in pa_core
XMC ndrain vdd ncas vss sg13_hv_nmos w=144u l=0.45u ng=12 m=8 ; gate at VDD as in the core

* gate switch
* The gate draws no DC current, so the series switch costs no accuracy.
XMIP nenb sense_enh vdd vdd sg13_hv_pmos w=2u l=0.45u ; enable inverter
XMIN nenb sense_enh vss vss sg13_hv_nmos w=1u l=0.45u ; enable inverter
XMSN ngate sense_enh vg vss sg13_hv_nmos w=4u l=0.45u ; passes VG near 0.9 V
XMSP ngate nenb vg vdd sg13_hv_pmos w=4u l=0.45u ; passes VG near 0.9 V
XMPD ngate nenb vss vss sg13_hv_nmos w=1u l=0.45u ; holds the gate off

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
* Equal taps on both sides carry only gate current, so vrep and vref read the
* resistor ends without the drop of the 4 mA wiring.
XRK1 ndrain vrep vss rsil w=2u l=2u ; sense tap
XRK2 iref vref vss rsil w=2u l=2u ; sense tap

Cw1 ngate vss 100f ; wire load estimate
Cw2 ndrain vss 100f ; wire load estimate
.ends pa_replica
