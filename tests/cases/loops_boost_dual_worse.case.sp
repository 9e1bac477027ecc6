* ---------------------------------------------------------------------------
* loops_boost_dual_worse.case.sp   Boost loop worse with the Q pair enabled
* ---------------------------------------------------------------------------
* Both sides as in the plus-side case (300, poles at 10 kHz and 5 MHz,
* 62.29 deg). Enabling the Q pair adds a pole at 10 MHz, which takes about
* 14 deg more at the unity crossing (48.44 deg), so the dual mode decides.
* bench: loops
* expect: boost_phase_margin_p_deg = 62.287 +- 0.5
* expect: boost_phase_margin_n_deg = 62.287 +- 0.5
* expect: boost_phase_margin_p_dual_deg = 48.44 +- 0.5
* expect: boost_phase_margin_deg = 48.44 +- 0.5
.global gain2 gain1 gain0
.param boost_p_dual = 10meg
