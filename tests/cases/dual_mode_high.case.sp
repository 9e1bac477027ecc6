* ---------------------------------------------------------------------------
* dual_mode_high.case.sp   I gain 1 % up in dual, outputs move in dual
* ---------------------------------------------------------------------------
* The I gain is 1.01 times higher with the latch high, 0.086 dB. Dropping the
* pin moves every output by 1.8 mV in the dual run, and raising it by 0.9 mV
* in the single-channel run, so the dual run decides. The Q channel keeps its
* gain, so the amplitude at 120 deg reads sqrt(1.0201 x 0.25 + 0.75) / 1.01,
* -0.74 %.
* bench: dual
* expect: i_mode_shift_db = 0.0864 +- 0.005
* expect: channel_match_db = -0.0864 +- 0.005
* expect: mode_change_mv = 1.8 +- 0.02
* expect: amplitude_error_pct = -0.742 +- 0.1
.param dual_gain_shift = 0.01
.param move_dual_high  = 1.8m
.param move_dual_low   = 0.9m
