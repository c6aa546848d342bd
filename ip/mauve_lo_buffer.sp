* Mauve LO buffer
.subckt mauve_lo_buffer LO_P LO_N LOQ_P LOQ_N VDD VSS

* Two inverters per phase, so LOQ_P is in phase with LO_P.
* Diffusions are estimated as 0.29 um strips of width W/nf, with nf/2 shared drains
* and nf/2+1 sources, and perimeters that include the gate edge (permod=1).

* pre-driver nfets
* 12 um drives the 72 um output inverter at a fan-out of two, and the board's 50 ohm source carries its gate charge
XN1P MP LO_P VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XN1N MN LO_N VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61

* pre-driver pfets
* 24 um, twice the nfet, balances the pre-driver so that the skew comes from the output stage alone
XP1P MP LO_P VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=27.48 ps=34.35
XP1N MN LO_N VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=27.48 ps=34.35

* output pfets
* 54 um keeps the rise near 30 ps at ss_cold into two 36 um quad gates and 20 fF of wire
XP2P LOQ_P MP VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=16 ad=7.83 as=8.81 pd=60.96 ps=68.58
XP2N LOQ_N MN VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=16 ad=7.83 as=8.81 pd=60.96 ps=68.58

* output nfets
* 18 um, a third of the pfet, delays the fall so that the phases cross near 1.4 V, above VDD/2
XN2P LOQ_P MP VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=20.61 ps=27.48
XN2N LOQ_N MN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=20.61 ps=27.48
.ends mauve_lo_buffer
