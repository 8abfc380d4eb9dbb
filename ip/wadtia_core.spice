* wadtia_core: bulk-driven two-stage Miller OTA with replica gate bias and trimmed feedback
.subckt wadtia_core vdd vss hold nbias pbias vg trim[3] trim[2] trim[1] trim[0] in fb out

* power-down control
xmpdp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice xmpdn, drives the park switches
xmpdn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size

* tail, 60 units of the 10 uA pbias device, gate switched off while hold
xmt cs tailgate vdd vdd sg13_lv_pmos w=240u l=1u ng=60 as=43.2p ad=40.8p ps=373u pd=366u $ 600 uA, the pair's noise budget

* input pair, bulk driven; M1 bulk is the inverting input, each in its own n-well
xm1 d1 vgate cs in sg13_lv_pmos w=300u l=0.2u ng=30 as=54p ad=51p ps=419u pd=410u $ 1 uA/um, weak inversion for the most gmb per uA
xm2 n1 vgate cs vg sg13_lv_pmos w=300u l=0.2u ng=30 as=54p ad=51p ps=419u pd=410u $ as xm1

* replica at the pair's current density: source and bulk on vg, so the pair's common source sits on vg
xmr replica vgate vg vg sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ a thirtieth of xm1 at 10 uA
xmrs vgate nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one nbias unit, 10 uA
xmrw replica holdb vgate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, opens the replica while vgate is parked low

* mirror load, long and wide to keep Vgs low for the pair's headroom
xm3 d1 d1 vss vss sg13_lv_nmos w=60u l=1u ng=12 as=10.8p ad=10.2p ps=84u pd=82u $ Vgs near 0.41 V at 300 uA
xm4 n1 d1 vss vss sg13_lv_nmos w=60u l=1u ng=12 as=10.8p ad=10.2p ps=84u pd=82u $ matches xm3

* second stage at the mirror's current density, 36 pbias units
xm6 out n1 foot vss sg13_lv_nmos w=72u l=1u ng=12 as=13p ad=12.2p ps=100u pd=98u $ 1.2 times xm3, gm near 3.7 mS for the output pole
* The foot switch is short on purpose. The kit's short NMOS has a higher threshold than its long
* one, and at fast and 85 C xm6 on this switch leaks about 55 nA against 1.26 uA for xm6 alone.
xmf foot holdb vss vss sg13_lv_nmos w=72u l=0.13u ng=12 as=15.5p ad=13.7p ps=89.2u pd=76.6u $ 3 mV at 360 uA at slow; a 12 mV switch's drop follows the supply and cost 2 dB of rejection
xm7 out pbias vdd vdd sg13_lv_pmos w=144u l=1u ng=36 as=25.9p ad=24.5p ps=223u pd=220u $ 360 uA to match xm6

* Miller compensation with nulling resistor
xcc ncc n1 cap_cmim w=45u l=45u $ 3 pF
xrz out ncc vss rppd w=1u l=1.2u b=0 $ about 380 Ohm, above 1/gm6 so the zero is in the left half-plane

* feedback: Cf and the untrimmed part of Rf
xcf in fb cap_cmim w=68u l=68u $ 7 pF
xrf in fb vss rppd w=1u l=28u b=0 $ 7.26 kOhm, 5 kOhm with the nominal trim branch

* trim branches, binary weighted in conductance; 1000 is nominal
* The switches sit at the in end, which the loop holds at vg. At the fb end their
* resistance followed the output swing and bent the large-signal gain at slow.
xrt0 t0 fb vss rppd w=0.5u l=267.6u b=0 $ 136 kOhm, one step of about 3.6%
xrt1 t1 fb vss rppd w=0.5u l=133.8u b=0 $ two steps
xrt2 t2 fb vss rppd w=0.5u l=66.8u b=0 $ four steps
xrt3 t3 fb vss rppd w=0.5u l=33.4u b=0 $ eight steps, 17.1 kOhm
xtg0 in t0 trim[0] vdd vss wadtia_core_tg
xtg1 in t1 trim[1] vdd vss wadtia_core_tg
xtg2 in t2 trim[2] vdd vss wadtia_core_tg
xtg3a in t3 trim[3] vdd vss wadtia_core_tg $ two switches for the largest branch
xtg3b in t3 trim[3] vdd vss wadtia_core_tg

* parking while hold: out and in to vdd, pair gates and second-stage gate to vss, tail gate to vdd
* in gets its own switch because through Rf it trails a ramping supply by about 0.3 V.
xmpo out holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts out and its load with the ramp
xmpi in holdb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ keeps the 53 pF on in within tens of mV of a 1.3 V/us ramp
xmng vgate hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the pair on, so cs stays below the wells
xmpn n1 hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size, n1 carries no current while hold
xmtn tailgate holdb pbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, settles the tail gate in tens of ns
xmtp tailgate hold pbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the switch at 1.08 V
xmtu tailgate holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail off

.ends wadtia_core

.subckt wadtia_core_tg a b en vdd vss
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice xinvn, static input
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xmn a en b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ weak near vg at 1.08 V, xmp carries the branch
xmp a enb b vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=21.4u pd=21.4u $ carries the branch near vg, a few hundred Ohm beside 17 kOhm
.ends wadtia_core_tg
