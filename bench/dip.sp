* wadtia dip: baseline recovery from a 1 us supply dip to {vdip}, after a 50 mV supply step
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vpdsrc pddrv 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

* step down by 50 mV at 4 us for 1 us with 10 ns edges, then the dip: 100 ns down, 1 us at vdip, 100 ns up
vdd vdd 0 pwl(0 {vdd} 4u {vdd} 4.01u {vdd-0.05} 5.01u {vdd-0.05} 5.02u {vdd}
+ 6u {vdd} 6.1u {vdip} 7.1u {vdip} 7.2u {vdd})

* The detector's trip after the dip switches a chain of fast logic within a few ns. With the default
* truncation-error tolerance of 7 the solver reached it in 7 ns steps, and 12 of 376 runs at tt and
* -20 C with dips from 0.80 to 0.96 V ended there in NaN and "timestep too small"; with 1, none of 64.
.option trtol=1

* 20.3 us after vdd returns, so the post can check that out has stopped moving
.control
save v(out) v(in) v(xtop.vg) v(xtop.xcore.cs) v(hold) v(vdd)
tran 10n 27.5u
write dip.raw v(out) v(in) v(xtop.vg) v(xtop.xcore.cs) v(hold) v(vdd)
.endc
.end
