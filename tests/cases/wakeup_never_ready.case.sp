* ---------------------------------------------------------------------------
* wakeup_never_ready.case.sp   A macro that never wakes gives no figure
* ---------------------------------------------------------------------------
* bench: wakeup
* expect: no ready_us
* expect: no cm_error_mv
.param ready_never = 1
