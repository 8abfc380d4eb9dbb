* wadtia_inject: 1 pF test-charge injector
.subckt wadtia_inject vdd vss inj vtest in

* 1 pF, bottom plate on the driven node
xcinj in node cap_cmim w=25.8u l=25.8u

* inj inverter
xminvp injb inj vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn injb inj vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* step switch from vtest; 1 pF through a few kOhm settles in a few ns
xmsn node inj vtest vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp node injb vtest vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to vss while inj is low, also through power-down
xmrst node injb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends wadtia_inject
