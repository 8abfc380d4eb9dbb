* wadtia start: time hold is high after power-down release at 0.2 us
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
vpdsrc pddrv 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pddrv pd 1k
rinj 0 inj 1k

.control
save v(vdd) v(hold)
tran 10n 2.7u
write start.raw v(vdd) v(hold)
.endc
.end
