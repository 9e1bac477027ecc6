* ---------------------------------------------------------------------------
* divider_worst_last.case.sp   Code 7 off by 2.5 %, code 1 by 1 %
* ---------------------------------------------------------------------------
* bench: divider
* expect: worst_error_pct = 2.5 +- 0.01
* expect: worst_code = 7 +- 0
.param ladder_error1 = -0.01
.param ladder_error7 = 0.025
