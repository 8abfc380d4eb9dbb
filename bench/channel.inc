* Detector, load and static pins around wadtia_top; the deck adds the supply, pd, inj and xtop
xdet in cathode sipm cells={cells} tfire={tfire}
vcathode cathode 0 0
cload out 0 2p

* logic levels through 1 kOhm
vhigh high 0 {vdd}

* trim code, nominal 1000; a later .param trim3 to trim0 in the deck sets another
.param trim3=1 trim2=0 trim1=0 trim0=0
vtrim3 trimdrv3 0 {trim3*vdd}
vtrim2 trimdrv2 0 {trim2*vdd}
vtrim1 trimdrv1 0 {trim1*vdd}
vtrim0 trimdrv0 0 {trim0*vdd}
rtrim3 trimdrv3 t3 1k
rtrim2 trimdrv2 t2 1k
rtrim1 trimdrv1 t1 1k
rtrim0 trimdrv0 t0 1k
vtestsrc vtestdrv 0 0.6
rvtest vtestdrv vtest 1k
