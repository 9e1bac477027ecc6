* ---------------------------------------------------------------------------
* wakeup_quadrature_cm.case.sp   The Q channel's common mode decides
* ---------------------------------------------------------------------------
* The in-phase common mode sits 2 mV high in every start and the quadrature
* one 7 mV above it, so the dual starts decide the error at 9 mV.
* bench: wakeup
* expect: cm_error_mv = 9.0 +- 0.2
* expect: cm_error_dual_mv = 9.0 +- 0.2
.param cm_offset   = 2m
.param q_cm_offset = 7m
