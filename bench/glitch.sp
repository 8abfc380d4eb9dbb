* wadtia glitch: a 30 ns power-down pulse in the bias start phase, then a 100 ns one while running
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
vpdsrc pddrv 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.13u 0 1.131u {vdd} 1.16u {vdd} 1.161u 0
+ 11u 0 11.001u {vdd} 11.1u {vdd} 11.101u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

.control
save v(pd) v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
tran 10n 21u
write glitch.raw v(pd) v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
.endc
.end
