* wadtia loop_pad: Tian double injection at fb, detector and 10 nH on the analog pad
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
.include bench/pad.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest pad fb out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

* probe: fb is the load side of the break
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
op
ac dec 50 1k 3g
write loop_voltage.raw v(fb) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1k 3g
write loop_current.raw v(fb) i(vprobe)
.endc
.end
