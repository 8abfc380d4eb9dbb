* wadtia noise: output noise density with the detector, integrated by the post script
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
noise v(out) iin dec 20 500 40meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
