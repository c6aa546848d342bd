* Mauve mixer
.subckt mauve RF_P RF_N LO_P LO_N IF_P IF_N DEG_P DEG_N IREF RANGE AUX_EN
+ TRIM_LEVEL0 TRIM_LEVEL1 TRIM_LEVEL2 TRIM_LEVEL3 TRIM_PHASE0 TRIM_PHASE1 TRIM_PHASE2 VDD VSS

XCORE RF_P RF_N DEG_P DEG_N LOQ_P LOQ_N IF_P IF_N RANGE TRIM_PHASE0 TRIM_PHASE1 TRIM_PHASE2
+ VGM VTM VTA VDD VSS mauve_core
XLO LO_P LO_N LOQ_P LOQ_N VDD VSS mauve_lo_buffer
XBIAS IREF AUX_EN TRIM_LEVEL0 TRIM_LEVEL1 TRIM_LEVEL2 TRIM_LEVEL3 VTM VTA VGM VDD VSS mauve_bias

* estimated wire loads, removed when the blocks are drawn
CWLP LOQ_P VSS 20f
CWLN LOQ_N VSS 20f
CWTM VTM VSS 10f
CWTA VTA VSS 10f
CWGM VGM VSS 10f
.ends mauve
