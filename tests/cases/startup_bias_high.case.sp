* ---------------------------------------------------------------------------
* startup_bias_high.case.sp   A bias above the band gives no figure
* ---------------------------------------------------------------------------
* Each output draws 9 uA, above the 8.5 uA top of the band.
* bench: startup
* expect: no bias_settle_us
* expect: no ibn_ota_ua
.param bias_scale = 1
.param q_scale    = 1
.param q_tau      = 0
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
