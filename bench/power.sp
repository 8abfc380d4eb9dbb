* wadtia power: active supply power, from a transient
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

.control
save i(vdd) v(vdd)
tran 2n 3u
meas tran idd avg i(vdd) from=2u to=3u
meas tran vsupply avg v(vdd) from=2u to=3u
let p_mw = -idd*vsupply*1e3
print p_mw
.endc
.end
