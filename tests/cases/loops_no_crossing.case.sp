* ---------------------------------------------------------------------------
* loops_no_crossing.case.sp   Loop gains below one: no margin may be reported
* ---------------------------------------------------------------------------
* Margins are 180 degrees less the two pole lags at the unity-gain
* frequency, computed in closed form for each code.
* bench: loops
* expect: dm_phase_margin_deg = -1000 +- 0
* expect: cm_phase_margin_deg = -1000 +- 0
* expect: no boost_phase_margin_deg
.global gain2 gain1 gain0
.param dm_step = 0
.param cm_step = 0
.param dm_dc = 1
.param cm_dc = 0.5
.param boost_dc = 0.5
