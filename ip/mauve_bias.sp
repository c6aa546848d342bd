* Mauve mirror bias
.subckt mauve_bias IREF AUX_EN VTM VTA VGM VDD VSS

* main tail reference, cascoded so that the replica's drain sits at the DEG level
* 4/0.15 is the main pair at 1/40, so its source lands where DEG does
XMC1 IREF VGM DEGR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10/0.5 is one finger of the 400/0.5 tail, 1/40 at 50 uA
XMT1 DEGR IREF TS1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 times the tail's 66 ohm
XRT1 TS1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.6

* filter the tail gate
* 2 kohm and 1.6 pF (28 x 28 um) roll the replica's noise off above 50 MHz. What is
* left is common to both tails, so the quad rejects it.
XRFT IREF VTM VSS sky130_fd_pr__res_high_po w=0.35 l=1.0
XCT VTM VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* copy the reference into the PMOS mirror
* Leave this copy uncascoded, because the PMOS diode leaves its drain only about 0.47 V at ss_cold.
* same 10/0.5 over 2.6 kohm as the reference, 50 uA
XMT2 PG IREF TS2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRT2 TS2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
* ten 10/1 fingers hold V_SG near 1.1 V against a threshold of about 1 V
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* main gate bias
* 50 uA, same as the diode
XMP1 GD PG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* The replica sets DEG from what the main tails need. 2.64 kohm is 40 times the tail's 66 ohm,
* so its drop follows the tail resistor's, and the narrow 1/0.3 diode's overdrive exceeds the main
* pair's by about the tail's saturation voltage plus 80 mV, which it follows over process and temperature.
XMG GD GD GS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRG GS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.6
* 2 kohm and 1.6 pF filter VGM. A slower filter lets the bias settle into the
* two-tone window and lifts the floor at the IM3 bins.
XRFG GD VGM VSS sky130_fd_pr__res_high_po w=0.35 l=1.0
XCG VGM VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* invert the enable
* small logic sizes, only leakage when static
XMNI ENB AUX_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI ENB AUX_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auxiliary tail reference
* four 9.4 um fingers against ten of 10 um: 18.8 uA, set from the IM3 balance on the extracted core
XMP2 PA PG VDD VDD sky130_fd_pr__pfet_01v8 w=37.6 l=1 nf=4 ad=5.452 as=8.178 pd=38.86 ps=58.29
* 20/0.15 switch: its source sits near the PMOS threshold, so it drops 25 to 90 mV,
* which the mirror can spare
XMPS VTA ENB PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* copy of one auxiliary input device at VGM, so the replica tail's drain sits where the real one does
XMAC VTA VGM AS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* same 10/2 as each auxiliary tail, 1:1
XMA AS VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull the tail gates down when disabled
* 1/0.15 discharges the 1.6 pF bypass in a few ns
XMNS VTA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA VTA VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* clamp the reference pin
* Off in operation, with IREF near 0.9 V. Without it the operating point can settle with XMC1
* off and IREF far above VDD, which an ideal reference source allows and ngspice found at ff_hot.
XMCL VDD VDD IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mauve_bias
