* Mauve board parts

* RF match, one side
* DC block 20 pF (Q 100), series 15.6 nH (Q 30), shunt 1.59 pF at the pin (Q 100)
.subckt board_match SRC PIN VSS
.param fq=870e6 twopi=6.283185307
CB SRC B1 20p
RCB B1 B2 {1/(twopi*fq*20p*100)}
LM B2 B3 15.6n
RLM B3 PIN {twopi*fq*15.6n/30}
CP PIN C1 1.59p
RCP C1 VSS {1/(twopi*fq*1.59p*100)}
.ends board_match

* degeneration coil
* 30 nH between the sources, Q 20 at 870 MHz as a series resistance, 0.3 pF pads
.subckt board_coil DEG_P DEG_N VSS
.param fq=870e6 twopi=6.283185307
LD DEG_P D1 30n
RLD D1 DEG_N {twopi*fq*30n/20}
CPP DEG_P VSS 0.3p
CPN DEG_N VSS 0.3p
.ends board_coil

* next IF stage input
.subckt board_ifload IF_P IF_N VSS
RL IF_P IF_N 2k
CLP IF_P VSS 0.5p
CLN IF_N VSS 0.5p
.ends board_ifload

* LO timing
* 1230 MHz exactly, because a rounded period leaks the tones into the IM3 bins
.param lo_period={1/1230e6} lo_ramp=62.5p lo_width={0.5/1230e6-62.5p}
