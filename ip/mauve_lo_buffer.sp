* Mauve LO buffer
.subckt mauve_lo_buffer LO_P LO_N LOQ_P LOQ_N VDD VSS

* Two inverters per phase, so LOQ_P is in phase with LO_P.
* Diffusions are estimated as 0.29 um strips of width W/nf, with nf/2 shared drains
* and nf/2+1 sources, and perimeters that include the gate edge (permod=1).

* pre-driver nfets
* 8 um drives the 48 um output inverter at a fan-out of two, and the board's 50 ohm source carries its gate charge
XN1P MP LO_P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XN1N MN LO_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* pre-driver pfets
* 16 um, twice the nfet, balances the pre-driver so that the skew comes from the output stage alone
XP1P MP LO_P VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XP1N MN LO_N VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* output pfets
* 36 um gives a 31 ps rise at ss_cold into two quad gates and 20 fF of wire
XP2P LOQ_P MP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=16 ad=5.22 as=5.87 pd=40.64 ps=45.72
XP2N LOQ_N MN VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=16 ad=5.22 as=5.87 pd=40.64 ps=45.72

* output nfets
* 12 um, a third of the pfet, delays the fall so that the phases cross near 1.4 V, above VDD/2
XN2P LOQ_P MP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XN2N LOQ_N MN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends mauve_lo_buffer
