* wadtia burst: whole channel, 100 fired cells at 2 us
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=100 tfire=2u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

.control
save v(out)
* steps of at most 1 ns, which the error control shortens at the 1 ns avalanche; against steps of
* 0.2 ns the charge gain moves by 0.08 % at tt
tran 0.2n 4u 0 1n
write burst.raw v(out)
.endc
.end
