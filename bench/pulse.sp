* wadtia pulse: bulk-source bias of the input pair from a supply ramp, through power-down and a 0.4 V pulse
.include ip/wadtia_top.spice
.include bench/sipm.spice
* 165 cells keep the pulse at least 0.40 V deep at slow under mismatch; it fires 3 us after the
* release, once the baseline has settled at slow
.param cells=165 tfire=6.5u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
rinj 0 inj 1k

* 1 us supply ramp from 0 V with pd low, power-down from 2.5 to 3.5 us
vdd vdd 0 pwl(0 0 1u {vdd})
vpdsrc pddrv 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.5u {vdd} 3.501u 0)
rpd pddrv pd 1k

.control
save v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
* steps of at most 1 ns; against steps of 0.5 ns the forward bias moves by 0.01 mV and the depth by
* 0.4 mV at slow
tran 1n 7.2u 0 1n
write pulse.raw v(out) v(in) v(xtop.vg) v(xtop.xcore.cs)
.endc
.end
