* Supplies through bond wires, and the summed core current as a voltage (1 V per A) for measures

Vsupply vsup 0 {vdd}
Rsupply vsup vsupl 20m
Lsupply vsupl vdd 0.5n
Vlogic vlsup 0 {vddd}
Rlogic vlsup vddd 1

* core current probe
* The cores' drain currents flow from each primary's centre tap through its halves, whose loss resistors
* carry them, so the probe reads those resistors. The centre taps sit below VDD by their feed lines' drop.
Bicore icore 0 V = (v(xtop.xout.ct1) - v(xtop.xout.xpsct.n1a) + v(xtop.xout.ct2) - v(xtop.xout.xpsct.n2a)
+ + v(xtop.xout.ct3) - v(xtop.xout.xpsct.n3a) + v(xtop.xout.ct4) - v(xtop.xout.xpsct.n4a)
+ + v(xtop.xout.xpsct.n1b) - v(xtop.o1n) + v(xtop.xout.xpsct.n2b) - v(xtop.o2n)
+ + v(xtop.xout.xpsct.n3b) - v(xtop.o3n) + v(xtop.xout.xpsct.n4b) - v(xtop.o4n)) / psct_rh
