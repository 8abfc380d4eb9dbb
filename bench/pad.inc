* Analog pad cell on the channel's input, for the pad benches
* The detector of channel.inc stays on node in, and the channel's own in pin is
* node pad, which is the pad cell's pad node. padres is left open.
.param rseries=1m vio=3.3

* series resistance between detector and pin, with its ammeter; ngspice needs a nonzero value
rseries in series {rseries}
vseries series pad 0

* IO ring at 3.3 V on the core ground
viovdd iovdd 0 {vio}

* The cell's rppd bodies sit on sub!, which ngspice keeps local to each
* subcircuit unless it is global. Left floating, the operating point fails.
.global sub!
vsub sub! 0 0

* ammeter for the cell's leakage and admittance
vpad pad padnode 0
xpad vdd 0 0 iovdd padnode padres sg13g2_IOPadAnalog
