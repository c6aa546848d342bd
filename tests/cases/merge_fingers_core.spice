* Extracted core for the finger merge tests, written for the tests
.subckt core A B G G2 S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=0.15
X3 A G S VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 S G A VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X5 A G2 S VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 A G S VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X8 B VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.22
X9 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.22
X10 A B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 A B 1.5e-15
Cw1 A VSS 2.5e-15
.ends core
