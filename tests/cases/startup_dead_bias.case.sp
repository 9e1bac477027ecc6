* ---------------------------------------------------------------------------
* startup_dead_bias.case.sp   A bias that never starts gives no figure
* ---------------------------------------------------------------------------
* The outputs stay at zero, which settles at once against its own final
* value but lies below the band.
* bench: startup
* expect: no bias_settle_us
* expect: no ibn_ota_ua
.param bias_scale = 0
.param q_scale    = 1
.param q_tau      = 0
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
