* wadtia model burst: 100 fired cells at 0.5 us, for the model's peak against the transistors
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=100 tfire=0.5u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

* the run starts from the operating point, so a short baseline before the burst will do
.control
save v(out)
tran 0.2n 1.5u
write model_burst.raw v(out)
.endc
.end
