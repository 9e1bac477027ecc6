* ---------------------------------------------------------------------------
* power_q_never.case.sp   The Q channel never wakes in dual mode
* ---------------------------------------------------------------------------
* bench: power
* expect: active_mw = 0.396 +- 0.002
* expect: no active_dual_mw
.param analog_current  = 200u
.param digital_current = 20u
.param q_never         = 1
