* ---------------------------------------------------------------------------
* gain_known_codes.case.sp   Every code 0.8 dB low, leak larger early
* ---------------------------------------------------------------------------
* bench: gain
* expect: error_code1_db = -0.8 +- 0.01
* expect: error_code4_db = -0.8 +- 0.01
* expect: error_code7_db = -0.8 +- 0.01
* expect: mute_pct = 2.0833 +- 0.01
.param gain_factor = 0.912011
.param mute_early  = 0.133
.param mute_late   = 0.05
