* ---------------------------------------------------------------------------
* startup_q_dead.case.sp   A Q sink that never starts gives no figure
* ---------------------------------------------------------------------------
* The OTA and transconductor sinks run at 5 uA, but the Q sink stays at
* zero, below the band.
* bench: startup
* expect: no bias_settle_us
* expect: no ibn_ota_q_ua
.param bias_scale = 0.38462
.param bias_tau   = 1u
.param q_scale    = 0
.param q_tau      = 1u
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
