* wadtia_vgref: virtual-ground reference
.subckt wadtia_vgref vdd vss hold nbias ploop vg

* power-down inverter
xmi1 holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmi2 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size

* reference current and Vref
xmn1 mirrordrain nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one nbias unit, 10 uA; pulls xc3 down in about 0.2 us
xmn2 pmirror holdb mirrordrain vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, stacks xmn1 leakage
xmp1 pmirror pmirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode, one pbias unit at twice the length, so xmp9 copies it with less Vsd ripple
* The copies' drains sit one level shift above a replica of the loop's core node, which is
* where the loop units' drains sit, so copies and loop see the same Vsd at every corner and vdd.
xmp2a copy pcopy vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ loop unit, 10 uA, 100 um2 for matching
xmp2b copy pcopy vdd vdd sg13_lv_pmos w=25u l=4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u $ loop unit, 10 uA
xmp16 cascode cgate copy copy sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ cascode in its own n-well, twice xml of the bias block at twice its current
xmp17 cgate pcopy vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a tenth of a loop unit in W, about 0.4 uA
xmn15 cgate cgate cgatesource vss sg13_lv_nmos w=12u l=3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ a thirtieth of xmn1 of the bias block, near its current density
xmn19 cgatesource holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, off while cgate is parked
xmp20 vref hold cascode vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ switch, long for low leakage; off while hold, so the parked vref cannot reach the cascode's well
xr1 vref rbottom vss rppd w=1u l=60u b=0 $ 15.6 kOhm, VG of 0.70 V at typical
xmn3 rbottom holdb rmiddle vss sg13_lv_nmos w=40u l=1u ng=4 as=8.2p ad=7.6p ps=44.92u pd=41.52u $ two stacked switches, low leakage; wide, so their drop hardly moves with vdd
xmn4 rmiddle holdb vss vss sg13_lv_nmos w=40u l=1u ng=4 as=8.2p ad=7.6p ps=44.92u pd=41.52u $ second of the stack

* copy gate filter
xr7 ploop pcopy vss rppd w=0.5u l=510u b=0 $ 265 kOhm, corner near 150 kHz with the copies' gates and xc7
xc7 pcopy vdd cap_cmim w=36.5u l=36.5u $ 2 pF to vdd
xmn16 ploop bypass pcopy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bypass switch
xmp18 ploop bypassb pcopy vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bypass switch

* Vref filter
xr2 vref vgate vss rppd w=0.5u l=1900u b=0 $ 1 MOhm, corner near 32 kHz with xc1
xc1 vgate vss cap_cmim w=57.7u l=57.7u $ 5 pF, xr1 recharges it in about 0.5 us
xmn5 vref bypass vgate vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bypass switch, wide, carries xc1's charge near Vref at 1.08 V
xmp5 vref bypassb vgate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bypass switch, small because its well couples vdd into vgate

* sink gate filter
xr3 nbias nfiltered vss rppd w=0.5u l=780u b=0 $ 400 kOhm, keeps bias noise out of the sink
xc2 nfiltered vss cap_cmim w=57.7u l=57.7u $ 5 pF
xmn6 nbias bypass nfiltered vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, charges xc2 within the bias start-up
xmp6 nbias bypassb nfiltered vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, as xmn6

* source gate filter
xr4 pmirror pfiltered vdd rppd w=0.5u l=780u b=0 $ 400 kOhm, drawn over an n-well at vdd so its substrate capacitance rides on the supply
xc3 pfiltered vdd cap_cmim w=51.6u l=51.6u $ 4 pF, holds xmp9's gate to vdd at high frequency
xmn7 pmirror bypass pfiltered vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bypass switch, wide, so pfiltered keeps up with pmirror at 1.08 V
xmp7 pmirror bypassb pfiltered vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmn7

* flipped source follower
xmp8a shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower in its own n-well, eight units for W/L 160, weak inversion at 20 uA
xmp8b shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8c shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8d shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8e shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8f shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8g shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmp8h shunt vgate vg vg sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ follower unit
xmn8a shunt nfiltered vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two nbias units, sets the follower current
xmn8b shunt nfiltered vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink unit
xmn9 vg shunt shuntsource vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ shunt, takes what the load leaves
xmn10 shuntsource holdb vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ switch, stacks shunt leakage
xmp9a vg pfiltered vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ four units, 4.5 times xmp1, about 45 uA; L of 2 um for supply rejection near 3 MHz
xmp9b vg pfiltered vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ source unit
xmp9c vg pfiltered vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ source unit
xmp9d vg pfiltered vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ source unit
xr5 shunt zero vss rppd w=0.5u l=58u b=0 $ 30 kOhm, lag network
xc4 zero vss cap_cmim w=36.5u l=36.5u $ 2 pF, zero near 2.7 MHz
xc5 vg vss cap_cmim w=115u l=115u $ 20 pF, dominant pole of the loop

* bypass timer
* An RC from kit parts, so the window follows R1 and xc1, which set Vref's own settling, rather
* than the bias current. It starts once pmirror has come down from its park.
xmp10 timerfeed pmirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, off while pmirror is parked; long, so it leaks little in power-down
xr8 timerfeed timer vss rppd w=0.5u l=1900u b=0 $ 1 MOhm
xc6 timer vss cap_cmim w=37.4u l=37.4u $ 2.1 pF, window of 1.3 to 2.1 us after hold falls
xmn11 timer hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xmp11 bypass timer vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmn12 bypass timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmp12 bypassb bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmn13 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size

* copy parking
* While hold, the copies run into a diode instead of the cascode, so they stay in saturation. A copy
* left in triode under the parked vref drops out of it when hold falls and kicks ploop through its gate.
xmp21 copypark holdb copy vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
xmn18 copypark copypark vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two nbias units
xmp19 cgate holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode off

* power-down parking
xmp13 pmirror holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror off
xmp14 vref holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Vref, and vgate through xmn5
xmp15 vg holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vg, keeps its 20 pF close to a 1.3 V/us ramp
xmn14 shunt hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ shunt off
.ends wadtia_vgref
