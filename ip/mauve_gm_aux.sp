* Mauve auxiliary transconductor
.subckt mauve_gm_aux IN_P IN_N OUT_P OUT_N VTA VSS

* input pair, drains crossed to the summing nodes
* 20/0.15 at 70 uA sits near weak inversion, where IM3 per unit fundamental is largest
XM1 OUT_N IN_P S_P VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=10.6 ps=21.2
XM2 OUT_P IN_N S_N VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=10.6 ps=21.2

* source degeneration R_A
* about 200 ohm, so that R_A rather than U_T sets part of the IM3
XRA S_P S_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.22

* split tails
* 4/2 at 70 uA each, long for matching, with over 0.5 V of headroom at the sources
XTP S_P VTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN S_N VTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mauve_gm_aux
