* Mauve board parts

* quality factors of the board parts
* The stability bench raises them to 1000 with alterparam to show the input passive without the board's loss.
.param q_block=100 q_match_l=30 q_match_c=100 q_coil=20

* RF match, one side
* DC block 20 pF (Q 100), series 21 nH (Q 30), shunt 0.2 pF at the pin (Q 100)
.subckt board_match SRC PIN VSS
.param fq=870e6 twopi=6.283185307
CB SRC B1 20p
RCB B1 B2 {1/(twopi*fq*20p*q_block)}
LM B2 B3 21n
RLM B3 PIN {twopi*fq*21n/q_match_l}
CP PIN C1 0.2p
RCP C1 VSS {1/(twopi*fq*0.2p*q_match_c)}
.ends board_match

* degeneration coil
* 22 nH between the sources, Q 20 at 870 MHz as a series resistance, 0.3 pF pads. The board's
* tolerance is 22 nH +-5%, Q 15 to 30 and pads of 0.1 to 0.5 pF: the board-spread rows set
* coil_l, coil_q and coil_pad. The stability bench scales every Q by raising q_coil from 20.
.param coil_l=22n coil_q=20 coil_pad=0.3p
.subckt board_coil DEG_P DEG_N VSS
.param fq=870e6 twopi=6.283185307
LD DEG_P D1 {coil_l}
RLD D1 DEG_N {twopi*fq*coil_l/(coil_q*q_coil/20)}
CPP DEG_P VSS {coil_pad}
CPN DEG_N VSS {coil_pad}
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

* trim pins
* Static CMOS levels of level_code (TRIM_LEVEL, 4 bits) and phase_code (TRIM_PHASE, 3 bits).
* The nominal code, level 8 and phase 4, is the untrimmed design that the locked rows judge.
.param level_code=8 phase_code=4
.subckt board_trim L0 L1 L2 L3 P0 P1 P2 VSS
VL0 L0 VSS {vdd*(floor(level_code) - 2*floor(level_code/2))}
VL1 L1 VSS {vdd*(floor(level_code/2) - 2*floor(level_code/4))}
VL2 L2 VSS {vdd*(floor(level_code/4) - 2*floor(level_code/8))}
VL3 L3 VSS {vdd*(floor(level_code/8) - 2*floor(level_code/16))}
VP0 P0 VSS {vdd*(floor(phase_code) - 2*floor(phase_code/2))}
VP1 P1 VSS {vdd*(floor(phase_code/2) - 2*floor(phase_code/4))}
VP2 P2 VSS {vdd*(floor(phase_code/4) - 2*floor(phase_code/8))}
.ends board_trim
