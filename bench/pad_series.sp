* wadtia pad_series: bandwidth against a series resistance between detector and pin, analog pad in place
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
set appendwrite
foreach ohms 1m 50 100 150 200 250 300 350 400 450 500 600 800 1000 1500 2000
  alter rseries = $ohms
  ac dec 50 1k 100meg
  write pad_series.raw v(out) v(in) v(pad) i(vseries)
end
.endc
.end
