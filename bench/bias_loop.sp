* wadtia bias_loop: return ratio of the bias amplifier's loop, Tian's two injections at its output
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

* A voltage source in series with xrbreak, at its ploop end, is the same as a current of
* Vt / R from drive into ploop. 1 A stands for Vt = R; the vectors are scaled back to Vt = 1.
ivoltage xtop.xbias.drive xtop.ploop dc 0 ac 0
icurrent 0 xtop.ploop dc 0 ac 0

.control
op
let rbreak = @n.xtop.xbias.xrbreak.nr1[r_dc]
alter ivoltage ac = 1
ac dec 50 1k 3g
let vload = v(xtop.ploop)/op1.rbreak
let iprobe = ((v(xtop.ploop) - v(xtop.xbias.drive))/op1.rbreak - 1)/op1.rbreak
write bias_loop_voltage.raw vload iprobe
alter ivoltage ac = 0
alter icurrent ac = 1
ac dec 50 1k 3g
let vload = v(xtop.ploop)*1
let iprobe = (v(xtop.ploop) - v(xtop.xbias.drive))/op1.rbreak
write bias_loop_current.raw vload iprobe
.endc
.end
