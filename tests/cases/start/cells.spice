* A small stand-in for the start bench's netlist: a block of another name with a MOS device of its
* own, then the bias block's ports with two MOS devices (one over a continuation line), a resistor
* and a capacitor, which are not MOS devices.
.subckt other a b
xm9 a b a b sg13_lv_nmos w=1u l=1u
.ends other

.subckt wadtia_bias vdd vss pd nbias pbias hold ploop
xm1 a pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ gate on a port, read from v(pd)
xm2 b g2 vdd
+ vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 a vss vss rppd w=1u l=1u b=0
xc1 b vss cap_cmim w=1u l=1u
.ends wadtia_bias
