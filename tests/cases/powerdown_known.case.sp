* ---------------------------------------------------------------------------
* powerdown_known.case.sp   0.45 uA from the analog supply
* ---------------------------------------------------------------------------
* bench: powerdown
* expect: analog_ua = 0.45 +- 0.01
.param analog_current = 0.45u
