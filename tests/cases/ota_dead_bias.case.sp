* ---------------------------------------------------------------------------
* ota_dead_bias.case.sp   Bias block that never starts, so no figure
* ---------------------------------------------------------------------------
* bench: ota
* expect: no ibn_ota_ua
* expect: no offset_mv
* expect: no dc_gain_db
* expect: no supply_ua
.param case_dm        = 2000
.param case_p1        = 1k
.param case_p2        = 1meg
.param case_offset    = 2m
.param case_preset    = 0.1
.param case_tau       = 1u
.param case_cm_rout   = 1k
.param case_supply    = 120u
.param case_leak      = 40n
.param case_ibn       = 0
.param case_ibn_woken = 0
.include tests/cases/ota_stand_in.inc
