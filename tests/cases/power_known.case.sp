* ---------------------------------------------------------------------------
* power_known.case.sp   200 uA analog and 20 uA digital at 1.8 V
* ---------------------------------------------------------------------------
* bench: power
* expect: active_mw = 0.396 +- 0.002
* expect: analog_ua = 200 +- 1
.param analog_current  = 200u
.param digital_current = 20u
