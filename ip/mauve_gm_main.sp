* Mauve main transconductor
.subckt mauve_gm_main RF_P RF_N DEG_P DEG_N SUM_P SUM_N VGM VTM VSS

* input pair
* 160/0.15 in 16 fingers: about 25 mS at 2 mA, the omega_T that sets the input's real part
XMP SUM_P G_P DEG_P VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=165 ps=185
XMN SUM_N G_N DEG_N VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=165 ps=185

* gate stoppers
* 45 ohm in series with the whole gate capacitance keeps the differential input passive
* near the coil's self-resonance (about 2 GHz) without the board's loss, also at ss with res and
* cap low, at about 0.7 dB of noise figure.
XRGP RF_P G_P sky130_fd_pr__res_generic_po w=2.67 l=2.5
XRGN RF_N G_N sky130_fd_pr__res_generic_po w=2.67 l=2.5

* added gate-source capacitance
* 22 x 22 um (about 1 pF) sets omega_T near 2 GHz, so that omega_T times the coil gives the input's
* real part. The first cut's 30 um put omega_T near the RF and the pair's noise above the source's.
XCP G_P DEG_P sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCN G_N DEG_N sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias
* 20 kohm per side is 16 times the matched gate's parallel resistance, so it adds little noise
XRBP VGM RF_P VSS sky130_fd_pr__res_high_po w=0.35 l=20.2
XRBN VGM RF_N VSS sky130_fd_pr__res_high_po w=0.35 l=20.2

* split quiet tails
* 400/0.5 keeps V_DS,sat near 0.2 V at 2 mA. The 66 ohm source resistor (three 198 ohm
* segments) drops 0.13 V, so DEG sits near 0.34 V and the summing node keeps 0.15 V over
* it through the LO edges at ss_cold.
XTP DEG_P VTM TSP VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=61 pd=412 ps=433
XTN DEG_N VTM TSN VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=61 pd=412 ps=433
XRTP1 TSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTP2 TSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTP3 TSP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTN1 TSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTN2 TSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRTN3 TSN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22

* common-mode damping at the gates
* Two 22 um MIMs from the RF pins to a midpoint, and 99 ohm from there to VSS. In differential
* mode the midpoint is quiet, so the pair loads each pin with about 1 pF and adds no noise. In common
* mode the coil carries no current and the gates show a negative resistance, which the
* resistor damps.
XCZP RF_P CM_G sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCZN RF_N CM_G sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRMP CM_G VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRMN CM_G VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
.ends mauve_gm_main
