* ---------------------------------------------------------------------------
* startup_q_leaks.case.sp   A Q sink that stays on with bias_en_q low
* ---------------------------------------------------------------------------
* The Q sink keeps its whole 5 uA in power-down and with bias_en_q low, so
* both readings are 5000 nA, and the OTA sink still decides the start-up.
* bench: startup
* expect: ibn_q_pd_na = 5000 +- 10
* expect: ibn_q_off_na = 5000 +- 10
* expect: ibn_ota_with_q_off_ua = 5.000 +- 0.01
* expect: bias_settle_us = 2.69 +- 0.03
.param bias_scale = 0.38462
.param bias_tau   = 1u
.param q_scale    = 1
.param q_tau      = 1u
.param q_leak     = 1
.include tests/cases/startup_stand_in.inc
