* ---------------------------------------------------------------------------
* loops_worst_last.case.sp   Differential worst at code 7, common mode at code 0
* ---------------------------------------------------------------------------
* Margins are 180 degrees less the two pole lags at the unity-gain
* frequency, computed in closed form for each code.
* bench: loops
* expect: dm_phase_margin_deg = 35.637 +- 0.5
* expect: dm_unity_khz = 1396.97 +- 30
* expect: cm_phase_margin_deg = 57.666 +- 0.5
* expect: cm_unity_khz = 253.42 +- 6
* expect: boost_phase_margin_deg = 62.287 +- 0.5
* expect: boost_unity_mhz = 2.6506 +- 0.06
.global gain2 gain1 gain0
.param dm_step = 0.2
.param cm_step = -0.1
