* Two-pole loop of known margin, broken across a 1 kOhm series resistor as in bench/bias_loop.sp
vin inp 0 0
g1 0 o inp fbk 1m
r1 o 0 100k
c1 o 0 1.59p
e2 drive 0 o 0 1
rbreak drive load 1k
c2 load 0 1.59p
rfb load fbk 1
ivoltage drive load dc 0 ac 0
icurrent 0 load dc 0 ac 0
.control
alter ivoltage ac = 1
ac dec 50 1k 10g
let vload = v(load)/1k
let iprobe = ((v(load) - v(drive))/1k - 1)/1k
write bias_loop_voltage.raw vload iprobe
alter ivoltage ac = 0
alter icurrent ac = 1
ac dec 50 1k 10g
let vload = v(load)*1
let iprobe = (v(load) - v(drive))/1k
write bias_loop_current.raw vload iprobe
.endc
.end
