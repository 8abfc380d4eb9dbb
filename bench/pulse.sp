* wadtia pulse: bulk-source bias of the input pair through a 0.4 V pulse
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=150 tfire=2u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

.control
save v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
tran 0.2n 3u
write pulse.raw v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
.endc
.end
