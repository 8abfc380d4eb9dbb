* wadtia ac_pad: transimpedance and bandwidth with the detector on the analog pad, and the pad's leakage
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
.include bench/pad.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest pad out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k
iin 0 in dc 0 ac 1

.control
op
write pad_op.raw v(out) v(pad) i(vpad)
ac dec 50 1k 2g
write ac.raw v(out) v(pad) i(vpad)
.endc
.end
