* Mauve phase-alignment lattice
.subckt mauve_phase IN_P IN_N OUT_P OUT_N VSS

* series arms
* 3.5 kohm, half the first cut's, so that the aux gates load the lattice less and its gain
* moves less with RC. Each RF pin still sees 2.4 to 3.6 kohm in parallel. The arms pass the
* gate DC to the aux pair.
XRP IN_P OUT_P VSS sky130_fd_pr__res_high_po w=0.35 l=3.11
XRN IN_N OUT_N VSS sky130_fd_pr__res_high_po w=0.35 l=3.11

* cross arms
* 3.8 um (about 29 fF) sets the lag on the extracted core, trimmed with the aux current. The top
* plate comes first and sits on GA, so the bottom plate's substrate capacitance loads the RF pin.
XCP OUT_N IN_P sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCN OUT_P IN_N sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends mauve_phase
