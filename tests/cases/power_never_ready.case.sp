* ---------------------------------------------------------------------------
* power_never_ready.case.sp   A macro that never wakes gives no figure
* ---------------------------------------------------------------------------
* bench: power
* expect: no active_mw
.param ready_never = 1
