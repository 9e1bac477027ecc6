* ---------------------------------------------------------------------------
* wakeup_quadrature_never.case.sp   A Q channel that never wakes gives no figure
* ---------------------------------------------------------------------------
* bench: wakeup
* expect: no ready_us
* expect: no cm_error_mv
* expect: no ready_dual_us
.param q_never = 1
