* ---------------------------------------------------------------------------
* divider_worst_first.case.sp   Code 1 off by 1.5 %, code 7 by 0.5 %
* ---------------------------------------------------------------------------
* bench: divider
* expect: worst_error_pct = 1.5 +- 0.01
* expect: worst_code = 1 +- 0
* expect: error_code4_pct = 0 +- 0.01
.param ladder_error1 = 0.015
.param ladder_error7 = -0.005
