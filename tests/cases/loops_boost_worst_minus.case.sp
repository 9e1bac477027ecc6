* ---------------------------------------------------------------------------
* loops_boost_worst_minus.case.sp   Boost loop worse on the minus side
* ---------------------------------------------------------------------------
* As the plus-side case with the sides exchanged and the minus side's
* second pole lower still (1.5 MHz), so the worse side is the last one read.
* bench: loops
* expect: boost_phase_margin_p_deg = 62.287 +- 0.5
* expect: boost_phase_margin_n_deg = 38.974 +- 0.5
* expect: boost_phase_margin_deg = 38.974 +- 0.5
* expect: boost_unity_mhz = 1.8744 +- 0.04
.global gain2 gain1 gain0
.param boost_p2_n = 1.5meg
