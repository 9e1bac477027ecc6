* ---------------------------------------------------------------------------
* powerdown_dual_low_worse.case.sp   Dual high draws 0.2 uA less
* ---------------------------------------------------------------------------
* bench: powerdown
* expect: analog_dual_low_ua = 0.45 +- 0.01
* expect: analog_dual_high_ua = 0.25 +- 0.01
* expect: analog_ua = 0.45 +- 0.01
.param analog_current = 0.45u
.param analog_pd_dual = -0.2u
