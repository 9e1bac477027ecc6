* ---------------------------------------------------------------------------
* startup_q_decides.case.sp   A slower and 10 % stronger Q sink
* ---------------------------------------------------------------------------
* The Q sink draws 1.1 times the OTA sink's s, 18 uA x 0.42308 / 1.42308 =
* 5.351 uA, 7.03 % above it. It lags bias_en_q by 1.5 us and enters its 5 %
* band at s = 0.39360, 2.664 time constants or 4.00 us after the edge,
* while the OTA sink takes 2.69 us, so the Q sink decides.
* bench: startup
* expect: ibn_ota_ua = 5.000 +- 0.01
* expect: ibn_ota_q_ua = 5.351 +- 0.01
* expect: sink_match_pct = 7.03 +- 0.05
* expect: settle_enable_us = 4.00 +- 0.04
* expect: bias_settle_us = 4.00 +- 0.04
.param bias_scale = 0.38462
.param bias_tau   = 1u
.param q_scale    = 1.1
.param q_tau      = 1.5u
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
