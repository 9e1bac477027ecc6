* ---------------------------------------------------------------------------
* startup_ramp_decides.case.sp   The supply ramp as the slower start
* ---------------------------------------------------------------------------
* With no lag the sinks ignore bias_en and stay at 5.000 uA through the
* power-down window, so the enable window settles at once. On the ramp the
* current follows the supply and enters the 5 % band 0.50 us after the
* supply reaches 90 %, so the ramp window decides.
* bench: startup
* expect: ibn_ota_ua = 5.000 +- 0.01
* expect: settle_ramp_us = 0.50 +- 0.03
* expect: settle_enable_us = 0 +- 0.01
* expect: bias_settle_us = 0.50 +- 0.03
.param bias_scale = 0.38462
.param bias_tau   = 0
.param q_scale    = 1
.param q_tau      = 0
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
