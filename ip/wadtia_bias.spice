* wadtia_bias: beta-multiplier current reference
.subckt wadtia_bias vdd vss pd nbias pbias hold

* core loop, weak inversion
xmn1 core core vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ W/L 40 at 10 uA, weak inversion
xmn2 branch core source vss sg13_lv_nmos w=10u l=0.5u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 8 times xmn1, about 75 mV across xr1
xr1 source vss vss rppd w=1u l=29.4u b=0 $ 7.7 kOhm, 10 uA at typical
xmp1 mirror ploop vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one loop unit
xr2 mirror core vss rppd w=1u l=130u b=0 $ 34 kOhm, gives xmp1 the Vsd of xmp2
xmp2 ploop ploop vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ loop diode, one unit at 10 uA

* nbias output
xmp3 output ploop vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two loop units, 20 uA
xr3 output nbias vss rppd w=1u l=33u b=0 $ 8.6 kOhm, gives xmp3 the Vsd of xmp2
xmn3 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias diode, two units at 10 uA each

* start-up
xms1 enable pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, off in power-down
xms2 kick nbias enable vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, 0.3 uA at most once running
xms3 kick nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trips when nbias is near its final value
xms4 kick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xms5 branch kick core vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects tens of uA from ploop into the core

* power-down
xmi1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmi2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmd1 nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks nbias at vss
xmd2 ploop pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks ploop at vdd
xmd3 ploop pdb branch vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide so its drop is small, stacks xmn2 leakage
xmd4 core pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the core at vss

* hold: xch1 starts at vdd and a mirrored current empties it; hold falls once it trips
* The timer discharges rather than charges, so that the DC solution (timer at vss) is also the one that
* gmin stepping starts from; a timer charged towards vdd flipped every park midway and stalled the op.
xmh1 timer nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of an nbias unit, about 1.3 uA
xch1 timer vdd cap_cmim w=26u l=26u $ 1 pF to vdd, so timer rises with a supply ramp; trips about 0.45 us after release at tt
xmh2 timer pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, fills xch1 in a few ns
xmh3 ready timer vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmh4 ready timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmh7 hold ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the gates of both blocks
xmh8 hold ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmh7

* pbias for the core from its own diode, parked at vdd while hold
* A switch from the loop's diode would dump the core's gate charge into the loop and stall it at release.
xmo1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two loop units at 20 uA, so pbias matches ploop
xmo2 pbias ready sink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, drops a few mV
xmo3 sink nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two nbias units, 20 uA; slews the core's gates in about 0.1 us
xmo4 pbias ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ park

* supply-dip detector
* xmw4 repeats the nbias current of about 2 us ago from a Vsg held on xcw1, and xmw2 takes the present
* current 4 % larger. Once nbias has fallen 6 to 8 mV below its held level, xmw7 holds the timer at vdd,
* so the whole start-up order runs again when the bias is back. Sized for nbias at 0.40 to 0.45 V, where a
* dip that moves VG lowers it by 9 mV (slow, to 0.9 V) to 77 mV (fast, to 0.6 V) within 0.2 us, and a
* 50 mV supply step by 2.4 mV. Its gates add about 1 pF to nbias at tt.
xmw1 dipmirror nbias vss vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a quarter of an nbias unit, long for matching
xmw3 dipmirror dipmirror vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low Vsg, keeps xmw1 in saturation down to vdd = 0.6 V
xrw1 dipmirror dipheld vss rppd w=0.5u l=780u b=0 $ 400 kOhm, about 2 us with xcw1
xcw1 dipheld vdd cap_cmim w=57.7u l=57.7u $ 5 pF to vdd, so the held Vsg rides through the dip itself
xmw4 dipsense dipheld vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as xmw3
xmw2 dipsense nbias vss vss sg13_lv_nmos w=4.16u l=16u ng=1 as=1.41p ad=1.41p ps=9u pd=9u $ 4 % wider than xmw1, sets the trip point
xmw5 dipresetb dipsense vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a quarter of xmw4, switches where dipsense meets dipmirror
xmw6 dipresetb nbias vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of xmw1, half of what xmw5 gives at balance
xmw7 timer dipresetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, as xmh2
.ends wadtia_bias
