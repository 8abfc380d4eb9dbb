* wadtia_top: the whole channel, for benches; not a cell
.subckt wadtia_top vdd vss pd trim[3] trim[2] trim[1] trim[0] inj vtest in fb out hold
xbias vdd vss pd nbias pbias hold ploop wadtia_bias
xvgref vdd vss hold nbias ploop vg wadtia_vgref
xcore vdd vss hold nbias pbias vg trim[3] trim[2] trim[1] trim[0] in fb out wadtia_core
xinject vdd vss inj vtest in wadtia_inject

* estimated wire loads between blocks, dropped once the top is drawn
cwin in vss 0.3p
cwout out vss 0.2p
cwvg vg vss 0.1p
cwnb nbias vss 0.05p
cwpb pbias vss 0.05p
cwpl ploop vss 0.05p
.ends wadtia_top
