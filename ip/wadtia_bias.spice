* wadtia_bias: regulated beta-multiplier current reference
.subckt wadtia_bias vdd vss pd nbias pbias hold ploop

* core loop, weak inversion
xmn1 core core vss vss sg13_lv_nmos w=120u l=3u ng=6 as=28.8p ad=22.8p ps=162.9u pd=122.3u $ W/L 40 at 10 uA, 360 um2 for matching
xmn2 branch core source vss sg13_lv_nmos w=960u l=3u ng=48 as=188.4p ad=182.4p ps=1019u pd=978.2u $ 8 times xmn1, about 75 mV across xr1
xr1 source vss vss rppd w=1u l=26.8u b=0 $ 7.0 kOhm, 10 uA at typical
xmp1 mirror ploop vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ loop unit, 100 um2 for matching
xml core core mirror mirror sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ level shift in its own n-well, lifts the amplifier's inputs near 0.55 V
xmp2 branch ploop vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ as xmp1

* amplifier holding branch at mirror, so both loop units see the same Vsd
xma1 adiode branch tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion near 0.55 V inputs
xma2 drive mirror tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xma1
xma3 adiode adiode vdd vdd sg13_lv_pmos w=6.25u l=2u ng=1 as=2.13p ad=2.13p ps=13.18u pd=13.18u $ at the loop units' current density, so the output balances where ploop sits; short, so its pole sits near 10 MHz
xma4 drive adiode vdd vdd sg13_lv_pmos w=6.25u l=2u ng=1 as=2.13p ad=2.13p ps=13.18u pd=13.18u $ as xma3
xma5 tail ndiode tailsw vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one nbias unit, 10 uA
xma6 tailsw run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, off during the start phase
xcm ploop zero cap_cmim w=51.6u l=51.6u $ 4 pF Miller cap, crossover near 2 MHz
xrz zero branch vss rppd w=1u l=190u b=0 $ 50 kOhm, Miller zero in the left half-plane
* The amplifier reaches ploop through xrbreak alone, so the loop bench can inject across it.
xrbreak drive ploop vss rppd w=2u l=0.5u b=0 $ 100 Ohm, far below every impedance at the break

* nbias output
xmp3a ndiode ploop vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ loop unit, 10 uA
xmp3b ndiode ploop vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ loop unit, 10 uA
xmn3a ndiode ndiode vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias unit
xmn3b ndiode ndiode vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias unit
xrn ndiode nbias vss rppd w=0.5u l=96u b=0 $ 50 kOhm; fast enough that nbias settles with the loop once hold falls
xcn nbias vss cap_cmim w=57.7u l=57.7u $ 5 pF, with xrn a corner near 600 kHz that keeps the loop's ripple off nbias
xmn4 ndiode hold nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bypass while hold

* kick, out of the zero-current state
xms1 enable pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, off in power-down
xms2 kick ndiode enable vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, 0.3 uA at most once running
xms3 kick ndiode vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trips when nbias is near its final value
xms4 kick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xms5 branch kick core vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ injects some tens of uA from ploop into the core
xms10 kickb kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xms11 kickb kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size

* start phase: xmp2 as a diode and the amplifier off until stimer runs down
xmc1 stimer ndiode vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of an nbias unit
xcc stimer vdd cap_cmim w=20u l=20u $ 0.6 pF, about 0.25 us of start phase after the kick
xmc3 stimer pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset in power-down
xmc14 stimer kickb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset while the kick runs
xmc4 run stimer vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmc5 run stimer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmc6 startp run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor of run and pd, twice minimum for the stack
xmc15 start pd startp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmc6
xmc7 start run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmc16 start pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size; in power-down branch must not sit at vdd, where xmn2 leaks microamperes
xma7 ploop start branch vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ makes xmp2 a diode; at least 0.5 V of gate drive at every corner
xmc8 settle stimer vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak, so settle trips well below run
xmc9 settle stimer vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, as xmc8

* power-down
xmi1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmi2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xmd1 nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks nbias at vss
xmd5 ndiode pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the nbias diode
xmd2 ploop pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks ploop at vdd
xmd4 core pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the core at vss

* hold: xch1 starts at vdd and a mirrored current empties it once settle rises; hold falls once it trips
* The timer discharges rather than charges, so that the DC solution (timer at vss) is also the one that
* gmin stepping starts from; a timer charged towards vdd flipped every park midway and stalled the op.
xmh1 timer nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of an nbias unit, about 1.3 uA
xch1 timer vdd cap_cmim w=26u l=26u $ 1 pF to vdd, so timer rises with a supply ramp; trips about 0.4 us after settle at tt
xmh2 timer settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset until the hand-over ends, fills xch1 in a few ns
xmh3 ready timer vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmh4 ready timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmh7 hold ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the gates of both blocks
xmh8 hold ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmh7

* pbias for the core from its own diode, parked at vdd in power-down
* A switch from the loop's diode would dump the core's gate charge into the loop and stall it at release.
xmo1a pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pbias unit, 10 uA
xmo1b pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pbias unit, 10 uA
xmo2 pbias pdb sink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, drops a few mV
xmo3a sink nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias unit, 10 uA
xmo3b sink nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nbias unit, 10 uA
xmo4 pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ park
xcp pbias vdd cap_cmim w=81.6u l=81.6u $ 10 pF, holds pbias to vdd at high frequency
.ends wadtia_bias
