* ============================================================================
* gs_dtc.spice          Constant-slope digital-to-time converter
* ============================================================================

* Included by the decks and never listed as a cell, so that the drawn core
* and the control logic keep their own views.

.subckt gs_dtc vdd vss ref ib_dtc ib_thr code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 bypass en refd

xctl  vdd vss en bypass trim0 trim1 trim2 dly ref_a enr enr_b th1 th2 th3 th5 th6 th7
+ refd gs_dtc_ctl

* trim2 is itself the fourth thermometer step. The instance is not named
* xcore: nodes below a drawn cell's instance are renamed to flat names,
* and the power bench's gs_core instance is xcore.
xramp vdd vss ref ib_dtc ib_thr code0 code1 code2 code3 code4 code5 code6 code7
+ th1 th2 th3 trim2 th5 th6 th7 enr enr_b ref_a dly gs_dtc_core

.ends gs_dtc
