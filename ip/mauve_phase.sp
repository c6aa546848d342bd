* Mauve phase-alignment lattice
.subckt mauve_phase IN_P IN_N OUT_P OUT_N TRIM_PHASE0 TRIM_PHASE1 TRIM_PHASE2 VDD VSS

* series arms
* 3.5 kohm, half the first cut's, so that the aux gates load the lattice less and its gain
* moves less with RC. Each RF pin still sees 2.4 to 3.6 kohm in parallel. The arms pass the
* gate DC to the aux pair.
XRP IN_P OUT_P VSS sky130_fd_pr__res_high_po w=0.35 l=3.11
XRN IN_N OUT_N VSS sky130_fd_pr__res_high_po w=0.35 l=3.11

* cross arms, fixed part
* The top plate comes first and sits on GA, so the bottom plate's substrate capacitance loads
* the RF pin. The phase trim adds up to seven 4.6 fF units beside it, four at the nominal code
* (phase 4), so the fixed MIM is 2.45 um, where a 2.8 um one with three units on had the arm.
XCP OUT_N IN_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCN OUT_P IN_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* switched cross-arm segments
* The arms carry VGM, where a switch would get no gate drive, so each segment is two MIMs in
* series with an NMOS between their inner nodes, which sit at VSS. A resistor to VSS would have
* to be far above the MIMs' reactance (20 kohm per 2 um MIM at 870 MHz), or an open segment
* would still load GA with most of its MIM. Without one, only junction leakage (femtoamperes)
* sets the inner nodes, and the VGM ramp at power-up leaves them charged for seconds. So a
* res_xhigh_po keeper holds each SA at VSS, and through an on switch SB too. 0.35/28 is about
* 160 kohm, eight times the 2 um MIM's reactance, so by estimate it turns the smallest unit's
* current by about 4 deg. A long NMOS keeper of that resistance was tried first: its 70 fF of
* channel on SA cut the share by 24% and turned it 4 deg.
* One unit is about 4.6 fF, 7 deg of lag.
XSP0A SA_P0 IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSP0B OUT_N SB_P0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWP0 SA_P0 PH0 SB_P0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKP0 SA_P0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28
XSN0A SA_N0 IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSN0B OUT_P SB_N0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWN0 SA_N0 PH0 SB_N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKN0 SA_N0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28

* two units
XSP1A SA_P1 IN_P sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XSP1B OUT_N SB_P1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XWP1 SA_P1 PH1 SB_P1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 SA_P1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28
XSN1A SA_N1 IN_N sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XSN1B OUT_P SB_N1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XWN1 SA_N1 PH1 SB_N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1 SA_N1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28

* four units
XSP2A SA_P2 IN_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP2B OUT_N SB_P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XWP2 SA_P2 PH2 SB_P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP2 SA_P2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28
XSN2A SA_N2 IN_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN2B OUT_P SB_N2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XWN2 SA_N2 PH2 SB_N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN2 SA_N2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28

* trim pin buffers
* two minimum inverters per bit, so that a set bit turns its segments on
XBN0 PHB0 TRIM_PHASE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP0 PHB0 TRIM_PHASE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN0 PH0 PHB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP0 PH0 PHB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN1 PHB1 TRIM_PHASE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP1 PHB1 TRIM_PHASE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN1 PH1 PHB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP1 PH1 PHB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN2 PHB2 TRIM_PHASE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 PHB2 TRIM_PHASE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN2 PH2 PHB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 PH2 PHB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends mauve_phase
