* Mauve auxiliary transconductor
.subckt mauve_gm_aux IN_P IN_N OUT_P OUT_N VTA VSS

* input pair, drains crossed to the summing nodes
* 14/0.15 at 70 uA is a small pair with a large IM3 per unit fundamental, so little
* fundamental is lost, and its gate capacitance loads the lattice lightly
XM1 OUT_N IN_P S_P VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=7.42 ps=14.84
XM2 OUT_P IN_N S_N VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=7.42 ps=14.84

* source degeneration R_A
* about 100 ohm in two parallel segments, set with the lattice from the IM3 balance at typical
XRA1 S_P S_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRA2 S_P S_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.22

* split tails
* 10/2 at 70 uA each, long for matching, keeps V_DS,sat under the 0.5 V that the sources leave at ff_hot
XTP S_P VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN S_N VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends mauve_gm_aux
