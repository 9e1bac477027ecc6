* ---------------------------------------------------------------------------
* ota_no_unity.case.sp   Gain above 0 dB up to 1 GHz, so no unity figure
* ---------------------------------------------------------------------------
* bench: ota
* expect: no unity_mhz
* expect: no open_loop_margin_deg
* expect: dc_gain_db = 66.02 +- 0.02
.param case_dm        = 2000
.param case_p1        = 1g
.param case_p2        = 1g
.param case_offset    = 0
.param case_preset    = 0.1
.param case_tau       = 1u
.param case_cm_rout   = 1k
.param case_supply    = 120u
.param case_leak      = 40n
.param case_ibn       = 5u
.param case_ibn_woken = 5u
.include tests/cases/ota_stand_in.inc
