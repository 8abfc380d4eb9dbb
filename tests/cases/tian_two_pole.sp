* Two-pole loop of known margin for the Tian probe: gm 1 mS into 100 kOhm || 1.59 pF, then 1 kOhm, 1.59 pF
vin inp 0 0
g1 0 o inp fbk 1m
r1 o 0 100k
c1 o 0 1.59p
e2 o2 0 o 0 1
r2 o2 o3 1k
c2 o3 0 1.59p
rfb fb fbk 1
vprobe fb o3 dc 0 ac 1
iprobe 0 fb dc 0 ac 0
.control
ac dec 50 1k 10g
write loop_voltage.raw v(fb) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1k 10g
write loop_current.raw v(fb) i(vprobe)
.endc
.end
