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
xmc17 stimer restartb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset when the detector trips, which also resets the hold timer through settle

* restart pulse on the detector's trip
* The reset is coupled from moved's rising edge rather than held by its level: a level reset closes
* a loop through the tracking window at DC. restartb is the NAND of moved and an inverted copy that
* lags it through an RC, so it pulses low after moved rises and not when it falls, and every node
* stays within the rails. The lagging inverter switches near 0.3 to 0.45 V, below the point where
* the NAND's NMOS on moved could pull its output down, so for every static moved, mid-rail ones
* included, restartb stays within a few mV of vdd and the reset is off at DC. A balanced inverter
* would let restartb fall to 0.3 to 0.5 V at a mid-rail moved, where gmin stepping stalls.
xrr movedl moved vss rppd w=0.5u l=384u b=0 $ 200 kOhm
xcr movedl vss cap_cmim w=25.8u l=25.8u $ 1 pF to vss, so a supply dip cannot push movedl below vss; with xrr a pulse of about 50 to 100 ns, far longer than stimer's reset
xmc18 movedlb movedl vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak, so movedlb falls well below the NAND's threshold
xmc19 movedlb movedl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, as xmc18
xmc20 restartb moved vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ nand of moved and movedlb, minimum size
xmc21 restartb movedlb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmc20
xmc22 restartb moved restartn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum for the stack
xmc23 restartn movedlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmc22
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


* supply-dip detector: a live copy of the loop current against a slow copy of itself
* The bias has moved while the live copy is below 80 % or above 125 % of the slow one. Each side
* compares two currents through a 4:5 NMOS mirror, so at DC, where the copies are equal, both sides
* read settled and the operating point is unique. moved is high in power-down and whenever both copies
* collapse, because each comparison node has a weak pull-up.

* tracking window, from power-down or a restart until the hold timer has run
* The slow copy follows the live one through the hand-over's bump, which lasts past settle.
xdipi1 diptrackb timer vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xdipi2 diptrackb timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xdipi3 diptrack diptrackb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xdipi4 diptrack diptrackb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size

* slow copy's gate, bypassed while tracking
* The capacitor goes to vdd, so the slow copy keeps its current while the supply dips.
xdipr ploop dipslow vdd rhigh w=0.5u l=744u b=0 $ 2.2 MOhm of high-resistance poly, its body on vdd like xdipc, so a dip moves its parasitic as it moves the capacitor
xdipc dipslow vdd cap_cmim w=20u l=20u $ 0.6 pF, with the copies' gates about 2 us with xdipr; small, because ploop carries it while the slow copy tracks
xdipsn ploop diptrack dipslow vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bypass, tens of ns with xdipc
xdipsp ploop diptrackb dipslow vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xdipsn, passes vdd in power-down

* copies, a fifth of a loop unit each
xdipl1 diplowd ploop vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ live, 20 um2 for matching
xdipl2 diphigh ploop vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ live, as xdipl1
xdips1 diplow dipslow vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slow, as xdipl1
xdips2 diphighd dipslow vdd vdd sg13_lv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ slow, as xdipl1

* low side: diplow rises once the live copy falls below 80 % of the slow one
xdipla1 diplowd diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, four units of 20 um2, narrow to leak little at fast and 85 C
xdipla2 diplowd diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdipla3 diplowd diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdipla4 diplowd diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdiplb1 diplow diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio, five units
xdiplb2 diplow diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiplb3 diplow diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiplb4 diplow diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiplb5 diplow diplowd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiplw diplow vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, 40 to 70 nA from 1.08 to 1.32 V

* high side: diphigh rises once the live copy exceeds 125 % of the slow one
xdipha1 diphighd diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, four units of 20 um2, narrow to leak little at fast and 85 C
xdipha2 diphighd diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdipha3 diphighd diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdipha4 diphighd diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit
xdiphb1 diphigh diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio, five units
xdiphb2 diphigh diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiphb3 diphigh diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiphb4 diphigh diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiphb5 diphigh diphighd vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ratio unit
xdiphw diphigh vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ as xdiplw

* second stages, which switch a few tens of mV above the diodes' voltage
* A quarter of a unit's W/L against 0.3 of a copy, so each trips only once its
* comparison node has passed the point where the ratio and diode drains are equal.
xdiplc dipa diplow vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ a quarter of a unit's W/L
xdipld dipa ploop vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ load, 0.3 of a copy
xdiphc dipb diphigh vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ as xdiplc
xdiphd dipb ploop vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xdipld

* movedb, low when either side trips outside the tracking window, in power-down, or with both copies gone
* While the slow copy tracks, the two copies are equal and a trip is only the comparators lagging a fast
* edge, such as the hand-over's bump, so the window masks both sides.
xdipx1 diptriplow dipa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xdipx2 diptriplow dipa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xdipx3 diptriphigh dipb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xdipx4 diptriphigh dipb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xdipm1 dipm1 diptriplow vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three times minimum for the stack
xdipm2 dipm2 diptriphigh dipm1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xdipm1
xdipm7 dipm2 diptrackb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xdipm1, the window's mask
xdipm3 movedb pd dipm2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xdipm1
xdipm4 movedb diptriplow dipm9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum for the stack
xdipm5 movedb diptriphigh dipm9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xdipm4
xdipm8 dipm9 diptrackb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xdipm4, the window's mask
xdipm6 movedb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xdipx5 moved movedb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
xdipx6 moved movedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum size
.ends wadtia_bias
