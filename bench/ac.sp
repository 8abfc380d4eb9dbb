* wadtia ac: transimpedance and closed-loop bandwidth with the detector
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k
iin 0 in dc 0 ac 1

.control
op

* input pair operating point, M1 (bulk on in)
let pair_gm_ms = @n.xtop.xcore.xm1.nsg13_lv_pmos[gm]*1e3
let pair_gmb_ms = @n.xtop.xcore.xm1.nsg13_lv_pmos[gmb]*1e3
let pair_id_ua = @n.xtop.xcore.xm1.nsg13_lv_pmos[ids]*1e6
let pair_gm_over_gmb = pair_gm_ms/pair_gmb_ms
print pair_gm_ms pair_gmb_ms pair_id_ua pair_gm_over_gmb

* second stage, for its pole (design review R3)
let stage2_gm_ms = @n.xtop.xcore.xm6.nsg13_lv_nmos[gm]*1e3
let stage2_id_ua = @n.xtop.xcore.xm6.nsg13_lv_nmos[ids]*1e6
print stage2_gm_ms stage2_id_ua
ac dec 50 1k 2g
write ac.raw v(out)
.endc
.end
