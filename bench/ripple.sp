* wadtia ripple: 20 mV of 10 MHz on the supply, then a 0.4 V pulse on top of it; neither may trip
* the supply-dip detector, so hold stays low from before the ripple to the end of the run
.include ip/wadtia_top.spice
.include bench/sipm.spice
* the cells of the pulse bench, fired 2 us into the ripple
.param cells=165 tfire=6u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vpdsrc pddrv 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

* 20 mV amplitude at 10 MHz from 4 us, once the VG reference's bypass has ended at every corner
vdd vdd 0 dc {vdd} sin({vdd} 20m 10meg 4u 0)

.control
save v(vdd) v(out) v(hold)
tran 2n 7.5u 0 1n
write ripple.raw v(vdd) v(out) v(hold)
.endc
.end
