* wadtia wake: baseline settling after power-down release at 1 us
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
vpdsrc pddrv 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

.control
save v(vdd) v(out) v(xtop.vg) v(hold) v(xtop.xvgref.bypass) v(xtop.xbias.settle) @n.xtop.xbias.xmn1.nsg13_lv_nmos[ids]
tran 10n 22u
write wake.raw v(vdd) v(out) v(xtop.vg) v(hold) v(xtop.xvgref.bypass) v(xtop.xbias.settle) @n.xtop.xbias.xmn1.nsg13_lv_nmos[ids]
.endc
.end
