* ---------------------------------------------------------------------------
* power_dual_known.case.sp   The Q channel adds 100 uA of analog current
* ---------------------------------------------------------------------------
* bench: power
* expect: active_mw = 0.396 +- 0.002
* expect: analog_dual_ua = 300 +- 1
* expect: active_dual_mw = 0.576 +- 0.002
.param analog_current   = 200u
.param digital_current  = 20u
.param analog_q_current = 100u
