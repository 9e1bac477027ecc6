* ---------------------------------------------------------------------------
* loops_boost_worst_plus.case.sp   Boost loop worse on the plus side
* ---------------------------------------------------------------------------
* Each side's margin is 180 degrees less the two pole lags at its own
* unity-gain frequency, computed in closed form: 300 with poles at 10 kHz
* and 2.5 MHz on the plus side, 10 kHz and 5 MHz on the minus side.
* bench: loops
* expect: boost_phase_margin_p_deg = 48.446 +- 0.5
* expect: boost_phase_margin_n_deg = 62.287 +- 0.5
* expect: boost_phase_margin_deg = 48.446 +- 0.5
* expect: boost_unity_mhz = 2.2361 +- 0.05
.global gain2 gain1 gain0
.param boost_p2 = 2.5meg
