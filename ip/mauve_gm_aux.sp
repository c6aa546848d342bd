* Mauve auxiliary transconductor
.subckt mauve_gm_aux IN_P IN_N OUT_P OUT_N VTA VSS

* input pair, drains crossed to the summing nodes
* 8/0.15 at 39 uA sits at the edge of weak inversion, where IM3 per unit fundamental is large, so
* little fundamental is lost, and its small gate loads the lattice lightly
XM1 OUT_N IN_P S_P VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 OUT_P IN_N S_N VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* source degeneration R_A
* about 100 ohm in two parallel segments. At 39 uA the pair has about 0.66 mS, so R_A
* degenerates it lightly and the balance rests on the current and the lattice.
XRA1 S_P S_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.22
XRA2 S_P S_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.22

* split tails
* 10/2 at 39 uA each, long for matching
XTP S_P VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN S_N VTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends mauve_gm_aux
