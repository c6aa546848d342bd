* Mauve mirror bias
.subckt mauve_bias IREF AUX_EN TRIM_LEVEL0 TRIM_LEVEL1 TRIM_LEVEL2 TRIM_LEVEL3 VTM VTA VGM VDD VSS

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

* auxiliary tail reference and level trim
* The reference passes three mirror stages, each scaled by its trim bits, so that the codes step
* the auxiliary current by 14 to 20% from 11 to 115 uA at 27 C. The nominal code 8 gives 39 uA.

* reference
* The PW diode takes a cascoded copy of IREF less its own V_SG over a poly resistor, so its
* current rises where the poly is high and where it is hot, as the share needs, and does not
* follow VDD.
* 2/0.5 over five times the tail reference's resistor: 1/5 of its copy, 10 uA
XMTW WK IREF TSW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTW TSW VSS VSS sky130_fd_pr__res_high_po w=1.41 l=53
* cascode at VGM
XMKW PW VGM WK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 200 kohm takes half the copy at 27 C
XRW VDD PW VSS sky130_fd_pr__res_high_po w=0.35 l=220
XMPW PW PW VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage 1: five 10/1 fingers from PW (24 uA at 27 C), plus one finger for bit 0 and two for bit 1
* Every finger is as wide as the diode's own, because narrow PMOS fingers mirror it 50% high.
XML1 D1 PW VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=7.25 as=10.15 pd=51.45 ps=72.03
XML1A DL0 PW VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML1B DL1 PW VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* The switches' sources float up to a threshold over their gates, which the mirror can spare.
XSL0 D1 LB0 DL0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL1 D1 LB1 DL1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight 5/2 units, long for matching, plus seven more while bit 2 is clear, which cut the
* gain of stage 2 by 8/15
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=45.8 ps=57.25
XMN1A DX2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=2 nf=7 ad=5.8 as=5.8 pd=45.8 ps=45.8
XSL2 D1 LB2 DX2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2: eight units into forty 2/1 units
* The cascode at VGM keeps the copy's drain near the diode's, so stage 2 does not follow VDD.
XMS2K P2 VGM S2C VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 S2C D1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=45.8 ps=57.25
XMP3 P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=11.6 as=11.89 pd=91.6 ps=93.89

* stage 3: 35 units into the tail diode, plus 88 for bit 3, 39 uA at the nominal code
* The unit count centres the nominal share on the extracted core between ss at 85 C with the
* poly high, where the share is least, and ss at 1.9 V with the poly low, where it is largest.
XMP2 PA P2 VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 nf=35 ad=10.15 as=10.44 pd=80.15 ps=82.44
XMP2A DL3 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=176 l=1 nf=88 ad=25.52 as=25.81 pd=201.52 ps=203.81
XSL3 PA LB3 DL3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20/0.15 switch: its source sits near the PMOS threshold, so it drops 25 to 90 mV,
* which the mirror can spare
XMPS VTA ENB PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* copy of one auxiliary input device at VGM, so the replica tail's drain sits where the real one does
XMAC VTA VGM AS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* same 10/2 as each auxiliary tail, 1:1
XMA AS VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim pin inverters
* one per bit: each drives its PMOS switch on, or its NMOS switch off, when the bit is set
XIN0 LB0 TRIM_LEVEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 LB0 TRIM_LEVEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1 LB1 TRIM_LEVEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 LB1 TRIM_LEVEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 LB2 TRIM_LEVEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 LB2 TRIM_LEVEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3 LB3 TRIM_LEVEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 LB3 TRIM_LEVEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pull the tail gates down when disabled
* 1/0.15 discharges the 1.6 pF bypass in a few ns
XMNS VTA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA VTA VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* clamp the reference pin
* Off in operation, with IREF near 0.9 V. Without it the operating point can settle with XMC1
* off and IREF far above VDD, which an ideal reference source allows and ngspice found at ff_hot.
XMCL VDD VDD IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mauve_bias
