* Mauve core
.subckt mauve_core RF_P RF_N DEG_P DEG_N LOQ_P LOQ_N IF_P IF_N RANGE VGM VTM VTA VDD VSS

XGM RF_P RF_N DEG_P DEG_N SUM_P SUM_N VGM VTM VSS mauve_gm_main
XPH RF_P RF_N GA_P GA_N VSS mauve_phase
XGA GA_P GA_N SUM_P SUM_N VTA VSS mauve_gm_aux
XQ SUM_P SUM_N LOQ_P LOQ_N IF_P IF_N RANGE VDD VSS mauve_quad

* estimated wire loads, removed when the core is drawn
CWSP SUM_P VSS 20f
CWSN SUM_N VSS 20f
CWGP GA_P VSS 5f
CWGN GA_N VSS 5f
CWRP RF_P VSS 10f
CWRN RF_N VSS 10f
CWIP IF_P VSS 15f
CWIN IF_N VSS 15f
.ends mauve_core
