* ---------------------------------------------------------------------------
* dual_q_never.case.sp   A Q channel that never wakes gives no figure
* ---------------------------------------------------------------------------
* bench: dual
* expect: no q_error_code7_db
* expect: no amplitude_error_pct
* expect: no phase_error_deg
* expect: no mode_change_mv
.param q_never = 1
