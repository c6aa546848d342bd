* Mauve mirror bias
.subckt mauve_bias IREF AUX_EN VTM VTA VGM VDD VSS

* main tail reference, cascoded so that the replica's drain sits at the DEG level
* 4/0.15 is the main pair at 1/40, so its source lands where DEG does
XMC1 IREF VGM DEGR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10/0.5 is one finger of the 400/0.5 tail, 1/40 at 50 uA
XMT1 DEGR IREF TS1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 times the tail's 100 ohm
XRT1 TS1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16

* filter the tail gate
* 20 kohm with the 1.6 pF bypass keeps the replica's noise off the tails above a few MHz
XRFT IREF VTM VSS sky130_fd_pr__res_high_po w=0.35 l=20.2
XCT VTM VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* copy the reference into the PMOS mirror
* same cascoded 1/40 stack as the reference, so it draws 50 uA at the same V_DS
XMC2 PG VGM DEGM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 DEGM IREF TS2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRT2 TS2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16
* five 10/1 fingers: about 0.15 V of overdrive, leaves room under VGM at 1.7 V
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* main gate bias
* 50 uA from five fingers
XMP1 GD PG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* narrower than the 1/40 main replica, so its extra V_GS is the tail's drain-source margin
XMG GD GD GS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 40 times the tail's 100 ohm, tracks the tail's source drop
XRG GS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16
* 20 kohm with the 1.6 pF bypass, carries no DC current
XRFG GD VGM VSS sky130_fd_pr__res_high_po w=0.35 l=20.2
XCG VGM VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* invert the enable
* minimum logic sizes, static current is leakage only
XMNI ENB AUX_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI ENB AUX_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auxiliary tail reference
* seven 10/1 fingers against five: 70 uA
XMP2 PA PG VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
* 10/0.15 switch drops a few mV at 70 uA and cuts the branch when disabled
XMPS VTA ENB PA VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same 4/2 as each auxiliary tail, 1:1
XMA VTA VTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull the tail gates down when disabled
XMNS VTA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA VTA VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends mauve_bias
