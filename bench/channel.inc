* Detector, load and static pins around wadtia_top; the deck adds the supply, pd, inj and xtop
xdet in cathode sipm cells={cells} tfire={tfire}
vcathode cathode 0 0
cload out 0 2p

* logic levels through 1 kOhm, trim at its nominal code 1000
vhigh high 0 {vdd}
rtrim3 high t3 1k
rtrim2 0 t2 1k
rtrim1 0 t1 1k
rtrim0 0 t0 1k
vtestsrc vtestdrv 0 0.6
rvtest vtestdrv vtest 1k
