* wadtia supply: current in VG's reference resistor over a DC sweep of the supply
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

* Only the analog supply is swept; node high keeps the corner's own vdd and tells the post where nominal is.
.control
save v(vdd) v(high) @n.xtop.xvgref.xr1.nr1[ibody]
dc vdd 1.08 1.32 0.01
write supply.raw v(vdd) v(high) @n.xtop.xvgref.xr1.nr1[ibody]
.endc
.end
