* Mauve core
.subckt mauve_core RF_P RF_N DEG_P DEG_N LOQ_P LOQ_N IF_P IF_N RANGE TRIM_PHASE0 TRIM_PHASE1 TRIM_PHASE2 VGM VTM VTA VDD VSS

XGM RF_P RF_N DEG_P DEG_N SUM_P SUM_N VGM VTM VSS mauve_gm_main
XPH RF_P RF_N GA_P GA_N TRIM_PHASE0 TRIM_PHASE1 TRIM_PHASE2 VDD VSS mauve_phase
XGA GA_P GA_N SUM_P SUM_N VTA VSS mauve_gm_aux
XQ SUM_P SUM_N LOQ_P LOQ_N IF_P IF_N RANGE VDD VSS mauve_quad

.ends mauve_core
