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
* about 285 ohm: 2.12 mA drops 0.60 V, which centres the 0.53 to 0.66 V window over the resistor corners, and with the 1 kohm per side next stage the high range has about 225 ohm
XRLP VDD IF_P VSS sky130_fd_pr__res_high_po w=5.73 l=3.73
XRLN VDD IF_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.73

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
.ends mauve_quad
