* Mauve phase-alignment lattice
.subckt mauve_phase IN_P IN_N OUT_P OUT_N VSS

* series arms
* 6 kohm keeps the lattice's load on each RF pin above 2 kohm, and passes the gate DC to the aux pair
XRP IN_P OUT_P VSS sky130_fd_pr__res_high_po w=0.35 l=5.15
XRN IN_N OUT_N VSS sky130_fd_pr__res_high_po w=0.35 l=5.15

* cross arms
* about 21 fF with the aux gates and wires gives the lag that the main path's IM3 needs
XCP IN_P OUT_N sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCN IN_N OUT_P sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
.ends mauve_phase
