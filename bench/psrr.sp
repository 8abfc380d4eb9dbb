* wadtia psrr: baseline response to a small signal on vdd, detector and load in place
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
rpd 0 pd 1k
rinj 0 inj 1k

* The trim and logic pins keep their own quiet sources from channel.inc, so only the
* analog supply carries the ripple.
vdd vdd 0 dc {vdd} ac 1

.control
op
ac dec 20 100 100meg
write psrr.raw v(out)
.endc
.end
