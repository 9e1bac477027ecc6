* ---------------------------------------------------------------------------
* wakeup_in_phase_cm.case.sp   The in-phase common mode decides
* ---------------------------------------------------------------------------
* The in-phase common mode sits 6 mV high and the quadrature one 4 mV below
* VDD/2, so the worse channel is the in-phase one in both modes.
* bench: wakeup
* expect: cm_error_mv = 6.0 +- 0.2
* expect: cm_error_dual_mv = 6.0 +- 0.2
.param cm_offset   = 6m
.param q_cm_offset = -10m
