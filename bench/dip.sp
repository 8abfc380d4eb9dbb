* wadtia dip: baseline recovery from a 1 us supply dip to {vdip}, after a 50 mV supply step
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vpdsrc pddrv 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

* step down by 50 mV at 16 us for 1 us with 10 ns edges, then the dip: 100 ns down, 1 us at vdip, 100 ns up
* The step comes late because the detector's held copy needs about 15 us from release to come
* within 1 mV, and a copy still rising would hide a false trip.
vdd vdd 0 pwl(0 {vdd} 16u {vdd} 16.01u {vdd-0.05} 17.01u {vdd-0.05} 17.02u {vdd}
+ 20u {vdd} 20.1u {vdip} 21.1u {vdip} 21.2u {vdd})

.control
save v(out) v(in) v(xtop.vg) v(xtop.xcore.cs) v(hold) v(vdd)
tran 1n 32u
write dip.raw v(out) v(in) v(xtop.vg) v(xtop.xcore.cs) v(hold) v(vdd)
.endc
.end
