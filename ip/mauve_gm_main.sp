* Mauve main transconductor
.subckt mauve_gm_main RF_P RF_N DEG_P DEG_N SUM_P SUM_N VGM VTM VSS

* input pair
* 160/0.15 in 16 fingers: about 25 mS at 2 mA, the omega_T that sets the input's real part
XMP SUM_P RF_P DEG_P VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=165 ps=185
XMN SUM_N RF_N DEG_N VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* added gate-source capacitance
* 30 x 30 um (about 1.8 pF) lowers omega_T so that omega_T times the coil gives the input's real part
XCP RF_P DEG_P sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN RF_N DEG_N sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias
* 20 kohm per side is 16 times the matched gate's parallel resistance, so it adds little noise
XRBP VGM RF_P VSS sky130_fd_pr__res_high_po w=0.35 l=20.2
XRBN VGM RF_N VSS sky130_fd_pr__res_high_po w=0.35 l=20.2

* split quiet tails
* 400/0.5 keeps V_DS,sat near 0.2 V at 2 mA, and the 100 ohm source resistor
* (two 200 ohm segments) holds the tail's noise to that of about 150 ohm
XTP DEG_P VTM TSP VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=61 pd=412 ps=433
XTN DEG_N VTM TSN VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=61 pd=412 ps=433
XRTP1 TSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTP2 TSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTN1 TSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTN2 TSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22

* common-mode damping at the sources
* The coil carries no common-mode current, so the sources float on their pads and
* the gates show a negative resistance. 5 kohm from each source to a bypassed midpoint
* damps the common mode; in differential mode it sits across the coil and adds only
* about a third of the coil's own loss.
XRCP DEG_P DEG_M VSS sky130_fd_pr__res_high_po w=0.35 l=5.0
XRCN DEG_N DEG_M VSS sky130_fd_pr__res_high_po w=0.35 l=5.0
XCCM DEG_M VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends mauve_gm_main
