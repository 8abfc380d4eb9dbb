* wadtia ramp: start-up from a 1 us supply ramp beginning at 0 V at t = 0
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 pwl(0 0 1u {vdd})
rpd 0 pd 1k
rinj 0 inj 1k

.control
save v(vdd) v(out) v(xtop.xbias.settle) @n.xtop.xbias.xmn1.nsg13_lv_nmos[ids]
tran 10n 21u
write ramp.raw v(vdd) v(out) v(xtop.xbias.settle) @n.xtop.xbias.xmn1.nsg13_lv_nmos[ids]
.endc
.end
