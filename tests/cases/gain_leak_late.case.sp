* ---------------------------------------------------------------------------
* gain_leak_late.case.sp   Code 0 leak larger at the end than the start
* ---------------------------------------------------------------------------
* bench: gain
* expect: mute_pct = 1.52 +- 0.01
* expect: error_code7_db = 0.0 +- 0.01
.param mute_early  = 0.02
.param mute_late   = 0.1064
