* wadtia offset: untrimmed baseline on the pin, its VG and OTA shares, and the pair's bulk-source bias at rest
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

.control
op
* the row judges the baseline itself; vg_mv and ota_mv split it
let vos_mv = v(out)*1e3
let vg_mv = v(xtop.vg)*1e3
let ota_mv = (v(out) - v(xtop.vg))*1e3
let fwd_in = v(xtop.xcore.cs) - v(in)
let fwd_vg = v(xtop.xcore.cs) - v(xtop.vg)
let vsb_fwd_v = (fwd_in + fwd_vg + abs(fwd_in - fwd_vg))/2
print vos_mv vg_mv ota_mv vsb_fwd_v
.endc
.end
