* Mauve switching quad and loads
.subckt mauve_quad SUM_P SUM_N LOQ_P LOQ_N IF_P IF_N RANGE VDD VSS

* switches
* lvt 16/0.15 in 4 fingers: the low threshold lifts SUM, and 2 mA leaves about 0.2 V of V_DS
XS1 IF_P LOQ_P SUM_P VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.06 as=4.64 pd=19.4 ps=22.2
XS2 IF_N LOQ_N SUM_P VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.06 as=4.64 pd=19.4 ps=22.2
XS3 IF_N LOQ_P SUM_N VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.06 as=4.64 pd=19.4 ps=22.2
XS4 IF_P LOQ_N SUM_N VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.06 as=4.64 pd=19.4 ps=22.2

* loads
* about 260 ohm: 2.1 mA drops 0.55 V, and with the 1 kohm per side next stage the high range has about 200 ohm
XRLP VDD IF_P VSS sky130_fd_pr__res_high_po w=5.73 l=3.81
XRLN VDD IF_N VSS sky130_fd_pr__res_high_po w=5.73 l=3.81

* low-range shunt
* The shunt sits across IF_P and IF_N, so it carries no DC and the IF common mode stays where
* the high range puts it. About 400 ohm in all halves the differential load.
XRSP IF_P SH_P VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
XSW SH_P RANGE SH_N VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=206 ps=226
XRSN SH_N IF_N VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
.ends mauve_quad
