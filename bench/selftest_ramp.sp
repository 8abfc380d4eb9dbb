* wadtia selftest_ramp: test mode asserted before a 1 us supply ramp from 0 V, sequencer in d_cosim
* Run by python3 -m wadtia.selftest after bench/selftest.sp, with the same trim code and in a run of its own.
.include ip/wadtia_top.spice
.include bench/sipm.spice
.include bench/seq_cosim.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
xseq vdd 0 clk rst_n pd_in test hold pd inj done wadtia_seq_spice
vdd vdd 0 pwl(0 0 1u {vdd})
cdone done 0 20f

* tester: test high and the clock running from the start, reset released at 0.2 us
vclk clkdrv 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clkdrv clk 50
vrst rstdrv 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst rstdrv rst_n 1k
rpdin high pd_in 1k
vtestmode testdrv 0 {vdd}
rtestmode testdrv test 1k

.control
save v(out) v(inj) v(vdd) @r.xtop.xinject.xcinj.r1[i]
* steps of at most 1 ns; the post averages the injected current over its own grid, so a step
* from 0.1 to 1 ns moves the prediction's error by 0.02 % at tt
tran 0.2n 14u 0 1n
write selftest_ramp.raw v(out) v(inj) v(vdd) @r.xtop.xinject.xcinj.r1[i]
.endc
.end
