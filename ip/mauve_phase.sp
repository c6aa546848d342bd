* Mauve phase-alignment lattice
.subckt mauve_phase IN_P IN_N OUT_P OUT_N VSS

* series arms
* 7 kohm keeps the lattice's load on each RF pin above 2 kohm and its noise low, and
* passes the gate DC to the aux pair
XRP IN_P OUT_P VSS sky130_fd_pr__res_high_po w=0.35 l=6.227
XRN IN_N OUT_N VSS sky130_fd_pr__res_high_po w=0.35 l=6.227

* cross arms
* about 20 fF with the aux gates and wires gives the lag that the main path's IM3 needs. The top
* plate comes first and sits on GA, so the bottom plate's substrate capacitance loads the RF pin.
XCP OUT_N IN_P sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCN OUT_P IN_N sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
.ends mauve_phase
