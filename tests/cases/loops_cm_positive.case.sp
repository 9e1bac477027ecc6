* ---------------------------------------------------------------------------
* loops_cm_positive.case.sp   Common-mode loop of the wrong sign
* ---------------------------------------------------------------------------
* With cm_sign = -1 the loop starts at +180 deg. It crosses unity at
* 253.42 kHz, where the two poles lag 122.33 deg, so its margin is -122.33
* deg, not the 237.67 deg that an unwrapped phase would give.
* bench: loops
* expect: cm_phase_margin_deg = -122.33 +- 0.5
* expect: cm_unity_khz = 253.42 +- 5
.global gain2 gain1 gain0
.param cm_sign = -1
