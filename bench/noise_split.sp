* wadtia noise_split: the noise bench with every device's share of the output density
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k
iin 0 in dc 0 ac 1

* a summary count makes ngspice keep each device's output density in noise1
.control
op
noise v(out) iin dec 20 500 40meg 1
setplot noise1
write noise_split.raw all
.endc
.end
