* wadtia pd: analog supply current in power-down, from a transient
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd high pd 1k
rinj 0 inj 1k

.control
save i(vdd)
tran 2n 6u
meas tran idd avg i(vdd) from=5u to=6u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
