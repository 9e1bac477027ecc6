* ---------------------------------------------------------------------------
* loops_boost_single_worse.case.sp   Boost loop worse with the Q pair off
* ---------------------------------------------------------------------------
* The mirror of the dual case: the 10 MHz pole comes with the Q pair off, so
* the single-channel mode decides and the dual figures keep 62.29 deg.
* bench: loops
* expect: boost_phase_margin_p_deg = 48.44 +- 0.5
* expect: boost_phase_margin_p_dual_deg = 62.287 +- 0.5
* expect: boost_phase_margin_n_dual_deg = 62.287 +- 0.5
* expect: boost_phase_margin_deg = 48.44 +- 0.5
.global gain2 gain1 gain0
.param boost_p_single = 10meg
