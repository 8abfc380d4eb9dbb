* sipm: SiPM equivalent circuit for the benches, 2500 micro-cells, fired and quiet branches
* Values follow the model of "SiPM Readout Electronics" (Calo et al.), section 2:
* Cd 18 fF, Cq 2 fF, Rq 600 kOhm a cell, Cg 5 pF, 50 fC a fired cell, 10 nH to the input.
.subckt sipm out cathode cells=0 tfire=1u
.param ncell=2500 cd=18f cq=2f rq=600k cg=5p qcell=50f
.param kfire={max(cells,1)}

* fired branch; the avalanche is a 1 ns current pulse across the fired diodes
cdf cathode nf {kfire*cd}
rqf nf anode {rq/kfire}
cqf nf anode {kfire*cq}
ifire cathode nf pulse(0 {cells*qcell/1n} {tfire} 0.1n 0.1n 0.9n 1)

* quiet branch
cdq cathode nq {(ncell-kfire)*cd}
rqq nq anode {rq/(ncell-kfire)}
cqq nq anode {(ncell-kfire)*cq}

* grid and interconnect
cgrid cathode anode {cg}
lbond anode out 10n
.ends sipm
