* ---------------------------------------------------------------------------
* startup_known.case.sp   5 uA outputs with a 1 us lag on bias_en
* ---------------------------------------------------------------------------
* Each output draws 18 uA x s / (1 + s) from its 100 kOhm load, 5.000 uA for
* s = 0.38462. It follows the supply, so on the ramp it enters the 5 % band at
* 95 % of 1.8 V, 0.50 us after 90 %. After bias_en rises (switching 10 ns
* into its edge) s grows as 1 - exp(-t / 1 us) and the band is entered at
* s = 0.35849, 2.689 us later, so the enable window decides. The Q sink
* is equal and lags bias_en_q by 0.5 us, so it settles first. After
* bias_en_q falls its tail of 6.92 uA x exp(-t / 0.5 us) averages 2.14 nA
* over the window 2.89 to 7.89 us later.
* bench: startup
* expect: ibn_ota_ua = 5.000 +- 0.01
* expect: ibn_ota_q_ua = 5.000 +- 0.01
* expect: sink_match_pct = 0 +- 0.05
* expect: ibn_q_off_na = 2.14 +- 0.15
* expect: ibn_q_pd_na = 0 +- 1
* expect: ibn_ota_with_q_off_ua = 5.000 +- 0.01
* expect: ibn_gm_ua = 5.000 +- 0.01
* expect: settle_ramp_us = 0.50 +- 0.03
* expect: settle_enable_us = 2.69 +- 0.03
* expect: bias_settle_us = 2.69 +- 0.03
.param bias_scale = 0.38462
.param bias_tau   = 1u
.param q_scale    = 1
.param q_tau      = 0.5u
.param q_leak     = 0
.include tests/cases/startup_stand_in.inc
