* ---------------------------------------------------------------------------
* startup_known.case.sp   5 uA outputs with a 1 us lag on bias_en
* ---------------------------------------------------------------------------
* Each output draws 18 uA x s / (1 + s) from its 100 kOhm load, 5.000 uA for
* s = 0.38462. It follows the supply, so on the ramp it enters the 5 % band at
* 95 % of 1.8 V, 0.50 us after 90 %. After bias_en rises (switching 10 ns
* into its edge) s grows as 1 - exp(-t / 1 us) and the band is entered at
* s = 0.35849, 2.689 us later, so the enable window decides.
* bench: startup
* expect: ibn_ota_ua = 5.000 +- 0.01
* expect: ibn_gm_ua = 5.000 +- 0.01
* expect: settle_ramp_us = 0.50 +- 0.03
* expect: settle_enable_us = 2.69 +- 0.03
* expect: bias_settle_us = 2.69 +- 0.03
.param bias_scale = 0.38462
.param bias_tau   = 1u
.include tests/cases/startup_stand_in.inc
