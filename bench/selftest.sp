* wadtia selftest: test mode with the sequencer in d_cosim, eight 1 pF injections from vtest
* Run by python3 -m wadtia.selftest after bench/trim.sp and bench/ac.sp, with the chosen trim code
* set after channel.inc, and as a deck of its own because a d_cosim design runs once a deck.
.include ip/wadtia_top.spice
.include bench/sipm.spice
.include bench/seq_cosim.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
xseq vdd 0 clk rst_n pd_in test hold pd inj done wadtia_seq_spice
vdd vdd 0 {vdd}
cdone done 0 20f

* tester: 10 MHz clock through 50 Ohm, the rest through 1 kOhm; test rises at 1 us
vclk clkdrv 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clkdrv clk 50
vrst rstdrv 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst rstdrv rst_n 1k
rpdin high pd_in 1k
vtestmode testdrv 0 pwl(0 0 1u 0 1.001u {vdd})
rtestmode testdrv test 1k

.control
save v(out) v(inj) v(pd) @r.xtop.xinject.xcinj.r1[i]
* steps of at most 1 ns; the post averages the injected current over its own grid, so a step
* from 0.1 to 1 ns moves the prediction's error by 0.02 % at tt
tran 0.2n 13u 0 1n
write selftest.raw v(out) v(inj) v(pd) @r.xtop.xinject.xcinj.r1[i]
.endc
.end
