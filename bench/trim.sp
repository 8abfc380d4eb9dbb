* wadtia trim: DC transimpedance at 27 C for each of the 16 trim codes, two tester currents each
* Run by python3 -m wadtia.selftest, which picks the code closest to 5.0 kOhm from trim.raw.
.include ip/wadtia_top.spice
.include bench/sipm.spice
.param cells=0 tfire=1u
.include bench/channel.inc
xtop vdd 0 pd t3 t2 t1 t0 inj vtest in out out hold wadtia_top
vdd vdd 0 {vdd}
rpd 0 pd 1k
rinj 0 inj 1k

* The tester trims at room temperature whatever the corner, so this overrides the header's .temp.
.temp 27

* tester current: a programmable source through a 100 kOhm precision resistor
vtester tester 0 0.3
rtester tester in 100k

.control
option reltol=1e-6
op
let supply = v(vdd)
set supply = $&supply
set appendwrite

* codes 0000 to 1111 in order, each a sweep of the tester from 0.3 V to 0.9 V, whose second point
* starts from the first
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let level = $bit3 * $supply
        alter vtrim3 dc = $&level
        let level = $bit2 * $supply
        alter vtrim2 dc = $&level
        let level = $bit1 * $supply
        alter vtrim1 dc = $&level
        let level = $bit0 * $supply
        alter vtrim0 dc = $&level
        dc vtester 0.3 0.9 0.6
        write trim.raw v(out) v(in) v(tester) i(vtester) v(vdd) v(t3) v(t2) v(t1) v(t0)
      end
    end
  end
end
.endc
.end
