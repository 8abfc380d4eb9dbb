* wadtia model dc: output against a DC current into the input, the channel's large-signal transfer
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k
iin 0 in dc 0

* 120 uA is past a 0.4 V pulse at every corner, and the negative end covers the overshoot after a pulse
.control
save v(out)
dc iin -30u 120u 1u
write model_dc.raw v(out)
.endc
.end
