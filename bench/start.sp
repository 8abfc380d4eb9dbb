* wadtia start: hold after power-down release at 0.2 us, and the bias block's terminals through release and entry at 2.7 us
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
vpdsrc pddrv 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.7u 0 2.701u {vdd})
rpd pddrv pd 1k
rinj 0 inj 1k

.control
* the bias block's ports, then every net inside it
save v(vdd) v(hold) v(pd) v(xtop.nbias) v(xtop.pbias) v(xtop.ploop)
save v(xtop.xbias.core) v(xtop.xbias.branch) v(xtop.xbias.source) v(xtop.xbias.mirror) v(xtop.xbias.adiode)
save v(xtop.xbias.tail) v(xtop.xbias.drive) v(xtop.xbias.ndiode) v(xtop.xbias.tailsw) v(xtop.xbias.run)
save v(xtop.xbias.zero) v(xtop.xbias.enable) v(xtop.xbias.kick) v(xtop.xbias.kickb) v(xtop.xbias.stimer)
save v(xtop.xbias.pdb) v(xtop.xbias.restartb) v(xtop.xbias.restartn) v(xtop.xbias.moved) v(xtop.xbias.startp)
save v(xtop.xbias.start) v(xtop.xbias.settle) v(xtop.xbias.timer) v(xtop.xbias.ready) v(xtop.xbias.sink)
save v(xtop.xbias.diptrackb) v(xtop.xbias.diptrack) v(xtop.xbias.dipslow) v(xtop.xbias.diplowd)
save v(xtop.xbias.diphigh) v(xtop.xbias.diplow) v(xtop.xbias.diphighd) v(xtop.xbias.dipa) v(xtop.xbias.dipb)
save v(xtop.xbias.diptriplow) v(xtop.xbias.diptriphigh) v(xtop.xbias.dipm1) v(xtop.xbias.dipm2)
save v(xtop.xbias.movedb) v(xtop.xbias.dipm9) v(xtop.xbias.movedl) v(xtop.xbias.movedlb)
tran 10n 3.0u
write start.raw
.endc
.end
