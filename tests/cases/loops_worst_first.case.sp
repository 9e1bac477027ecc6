* ---------------------------------------------------------------------------
* loops_worst_first.case.sp   Differential worst at code 0, common mode at code 7
* ---------------------------------------------------------------------------
* Margins are 180 degrees less the two pole lags at the unity-gain
* frequency, computed in closed form for each code.
* bench: loops
* expect: dm_phase_margin_deg = 51.900 +- 0.5
* expect: dm_unity_khz = 786.15 +- 16
* expect: cm_phase_margin_deg = 40.540 +- 0.5
* expect: cm_unity_khz = 467.87 +- 10
* expect: boost_phase_margin_deg = 62.287 +- 0.5
.global gain2 gain1 gain0
.param dm_step = -0.1
.param cm_step = 0.2
