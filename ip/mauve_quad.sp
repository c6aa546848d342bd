* Mauve switching quad and loads
.subckt mauve_quad SUM_P SUM_N LOQ_P LOQ_N IF_P IF_N RANGE VDD VSS

* switches
* lvt 36/0.15: the low threshold and the width lift SUM, so that it stays 0.15 V above DEG
* through the LO edges at ss_cold
XS1 IF_P LOQ_P SUM_P VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XS2 IF_N LOQ_N SUM_P VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XS3 IF_N LOQ_P SUM_N VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XS4 IF_P LOQ_N SUM_N VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3

* loads
* About 255 ohm, so that 2.12 mA alone drops at most 0.63 V with the resistors high (ss_cold,
* cross_ff). Where the resistors are lower, the common-mode loop below adds current to hold the drop.
XRLP VDD IF_P VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRLN VDD IF_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.2

* low-range shunt
* The shunt is AC-coupled across IF_P and IF_N, so it carries no DC and the IF common
* mode stays where the high range puts it. Its NMOS switch sits at VSS behind the
* coupling capacitors, so it has the whole supply as gate drive at every corner.
* 165 ohm arms and 6 pF in four MIMs (74 ohm at 360 MHz) halve the differential load with the next stage counted
XRSP IF_P SH_P VSS sky130_fd_pr__res_high_po w=5.73 l=1.6
* four 27.5 um MIMs a side, because the generator draws at most 30 um
XCSP1 SH_P SW_P sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSP2 SH_P SW_P sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSP3 SH_P SW_P sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSP4 SH_P SW_P sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XRSN IF_N SH_N VSS sky130_fd_pr__res_high_po w=5.73 l=1.6
XCSN1 SH_N SW_N sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSN2 SH_N SW_N sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSN3 SH_N SW_N sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCSN4 SH_N SW_N sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
* 40/0.15 is about 20 ohm with VDD on its gate
XSW SW_P RANGE_B SW_N VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
* 20 kohm holds the switch terminals at VSS
XRBP SW_P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.2
XRBN SW_N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.2

* range inverter
XIN RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IF common-mode loop
* The loop sinks extra current from both IF pins until the drop is VDD/3, a ratio of like
* resistors, so it holds over the poly spread. With the resistors high the load alone drops
* more than VDD/3, the sinks turn off and the loop adds no noise there.

* sinks
* 30/0.5 over about 1.1 kohm: up to 0.5 mA with the gate below 1.4 V at cross_ss, and
* degenerated so that each sink's noise current stays well below its load's
XNP IF_P CTL SNP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XRNP SNP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XNN IF_N CTL SNN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XRNN SNN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* common-mode sense, CMS = 6/7 of the IF common mode
* 11 kohm units, so the sense loads each IF pin with 11 kohm and keeps the pair's input near 1 V
XRCP IF_P CMS VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRCN IF_N CMS VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRCB1 CMS CB1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRCB2 CB1 CB2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRCB3 CB2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10

* reference, REF = 4/7 of VDD
* same units as the sense, so the loop holds the common mode at 2/3 of VDD
XRR1 VDD RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR3 RF2 REF VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR4 REF RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR5 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR6 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRR7 RF6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10

* error amplifier
* A 7 kohm tail from the pair's sources needs no bias input, about 40 uA at cross_ss.
* Low-threshold devices leave the pair room at ss and -40 C, where the PMOS diode takes
* most of the supply. The length gives the gain that holds the drop within 20 mV of VDD/3.
XRTA TA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6
XA1 D1 CMS TA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XA2 CTL REF TA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XP2 CTL D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* compensation
* 20 um MIM (0.8 pF) at the amplifier output puts the loop's crossover near 10 MHz, far
* below the IF pole, for about 90 degrees of phase margin
XCC CTL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mauve_quad
