* ---------------------------------------------------------------------------
* core_ladder_double.case.sp   Code 7 ladder twice too strong
* ---------------------------------------------------------------------------
* bench: core
* expect: error_code7_db = 6.0206 +- 0.02
* expect: error_own_rf_db = -2.4408 +- 0.02
.global gain2 gain1 gain0
.param loop_rf = 100k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 200
.param dm_p2   = 1g
.param ladder_error7 = 1
