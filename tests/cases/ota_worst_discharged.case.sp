* ---------------------------------------------------------------------------
* ota_worst_discharged.case.sp   Common mode last settled in the discharged copy
* ---------------------------------------------------------------------------
* The common mode starts 100 mV low, so the discharged filter's pull adds to
* it and that copy is last inside 10 mV (3.106 us, against 2.356 us). The
* offset and the two bias currents have the other order.
* bench: ota
* expect: offset_mv = 1.9990 +- 0.002
* expect: cm_preset_mv = -99.600 +- 0.05
* expect: cm_preset_discharged_mv = -104.552 +- 0.05
* expect: cm_error_mv = -0.616 +- 0.02
* expect: cm_settle_us = 3.106 +- 0.05
* expect: ibn_ota_ua = 7.4 +- 0.01
* expect: ibn_ota_woken_ua = 3.5 +- 0.01
* expect: supply_ua = 123.5 +- 0.1
.param case_dm        = 2000
.param case_p1        = 1k
.param case_p2        = 1meg
.param case_offset    = -2m
.param case_preset    = -0.1
.param case_tau       = 1u
.param case_cm_rout   = 1k
.param case_supply    = 120u
.param case_leak      = 40n
.param case_ibn       = 7.4u
.param case_ibn_woken = 3.5u
.include tests/cases/ota_stand_in.inc
