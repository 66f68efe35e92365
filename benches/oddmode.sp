Ring-down of the odd modes between the cores and of the common mode of one core, trim code 78

.include $ROOT/ip/pa_top.spice
.include $ROOT/ip/pa_coils.spice

.param bit7=0 bit6=1 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=0
.include $ROOT/benches/die_mission.spice

* 50 ohm terminations, no drive
Rsource rfin 0 50
Rload rfout 0 50

* kicks
* Each kick is 0.5 pC (5 mA for 80 ps between 20 ps edges), small enough to stay linear. The sources
* reach the cores' nets by their flattened names. A source across the two sides of a core injects no net
* charge, so an antiphase kick starts no common mode. The kicks run in the order of the columns written
* below, one every 6 ns from 2 ns, because meas/ringdown.tcl finds each kick from that order. The slowest
* ring (near 2.3 GHz) needs 5.4 ns for its late window, and the decay of each kick moved by at most 0.007
* against 10 ns spacing.
.param first=2n spacing=6n width=80p edge=20p kick=5m
.param kick1={first} kick2={first + spacing} kick3={first + 2 * spacing} kick4={first + 3 * spacing}
.param kick5={first + 4 * spacing} kick6={first + 5 * spacing} kick7={first + 6 * spacing}

* drains, core 1 against core 2
Id1 xtop.o1n xtop.o1p PULSE(0 {kick} {kick1} {edge} {edge} {width})
Id2 xtop.o2p xtop.o2n PULSE(0 {kick} {kick1} {edge} {edge} {width})

* drains, core 3 against core 4
Id3 xtop.o3n xtop.o3p PULSE(0 {kick} {kick2} {edge} {edge} {width})
Id4 xtop.o4p xtop.o4n PULSE(0 {kick} {kick2} {edge} {edge} {width})

* drains, cores 1 and 2 against cores 3 and 4
* S1 and S2 then carry opposite voltages in series, so no current reaches the load.
Ih1 xtop.o1n xtop.o1p PULSE(0 {kick} {kick3} {edge} {edge} {width})
Ih2 xtop.o2n xtop.o2p PULSE(0 {kick} {kick3} {edge} {edge} {width})
Ih3 xtop.o3p xtop.o3n PULSE(0 {kick} {kick3} {edge} {edge} {width})
Ih4 xtop.o4p xtop.o4n PULSE(0 {kick} {kick3} {edge} {edge} {width})

* gates, core 1 against core 2
Ig1 xtop.g1n xtop.g1p PULSE(0 {kick} {kick4} {edge} {edge} {width})
Ig2 xtop.g2p xtop.g2n PULSE(0 {kick} {kick4} {edge} {edge} {width})

* gates, core 3 against core 4
Ig3 xtop.g3n xtop.g3p PULSE(0 {kick} {kick5} {edge} {edge} {width})
Ig4 xtop.g4p xtop.g4n PULSE(0 {kick} {kick5} {edge} {edge} {width})

* common mode of core 1, drains then gates
Icdp 0 xtop.o1p PULSE(0 {kick} {kick6} {edge} {edge} {width})
Icdn 0 xtop.o1n PULSE(0 {kick} {kick6} {edge} {edge} {width})
Icgp 0 xtop.g1p PULSE(0 {kick} {kick7} {edge} {edge} {width})
Icgn 0 xtop.g1n PULSE(0 {kick} {kick7} {edge} {edge} {width})

.options method=trap reltol=1e-4

.control
set num_threads=1
save i(Vsupply) xtop.o1p xtop.o1n xtop.o2p xtop.o2n xtop.o3p xtop.o3n xtop.o4p xtop.o4n
+ xtop.g1p xtop.g1n xtop.g2p xtop.g2n xtop.g3p xtop.g3n xtop.g4p xtop.g4n

* Trapezoidal integration at a step held at 4 ps, because gear damps the rings. Gear at 5 ps read the worst
* decay at tt as 0.118 where gear at 1.25 ps and trapezoidal at 1.25 ps read 0.20, and 4 ps trapezoidal
* reads every kick within 0.013 of them. The operating point holds the idle current to 0.01%, so the first
* kick needs no settling.
tran 4p 44n 0 4p

* idle point
let isupply = -i(Vsupply)
meas tran idle avg isupply from=0.5n to=1.9n
let idle_ma = 1e3 * idle
echo "idle_ma = $&idle_ma"

* mode voltages, in the order of the kicks
let drain12 = v(xtop.o1p) - v(xtop.o1n) - v(xtop.o2p) + v(xtop.o2n)
let drain34 = v(xtop.o3p) - v(xtop.o3n) - v(xtop.o4p) + v(xtop.o4n)
let halves = v(xtop.o1p) - v(xtop.o1n) + v(xtop.o2p) - v(xtop.o2n) - v(xtop.o3p) + v(xtop.o3n) - v(xtop.o4p)
+ + v(xtop.o4n)
let gate12 = v(xtop.g1p) - v(xtop.g1n) - v(xtop.g2p) + v(xtop.g2n)
let gate34 = v(xtop.g3p) - v(xtop.g3n) - v(xtop.g4p) + v(xtop.g4n)
let drain1cm = v(xtop.o1p) + v(xtop.o1n)
let gate1cm = v(xtop.g1p) + v(xtop.g1n)
set wr_singlescale
set wr_vecnames
wrdata oddmode.txt drain12 drain34 halves gate12 gate34 drain1cm gate1cm
.endc
.end
