* ---------------------------------------------------------------------------
* ota_bias_dies_woken.case.sp   Woken copy's bias block gives nothing
* ---------------------------------------------------------------------------
* The operating point is sound, so its figures are printed, but the woken
* copy's settled figures are refused.
* bench: ota
* expect: ibn_ota_ua = 5 +- 0.01
* expect: dc_gain_db = 66.02 +- 0.02
* expect: no ibn_ota_woken_ua
* expect: no supply_ua
* expect: no cm_error_mv
.param case_dm        = 2000
.param case_p1        = 1k
.param case_p2        = 1meg
.param case_offset    = 2m
.param case_preset    = 0.1
.param case_tau       = 1u
.param case_cm_rout   = 1k
.param case_supply    = 120u
.param case_leak      = 40n
.param case_ibn       = 5u
.param case_ibn_woken = 0
.include tests/cases/ota_stand_in.inc
