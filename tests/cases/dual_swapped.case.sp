* ---------------------------------------------------------------------------
* dual_swapped.case.sp   I and Q outputs swapped
* ---------------------------------------------------------------------------
* The I outputs carry the sine and the Q outputs the cosine, so the angle
* reads 90 deg less the input's: -150 deg of error at 120 deg against +30 at
* 30 deg. The Q channel's gain against the I channel's has the wrong sign and
* reads as the -100 dB floor.
* bench: dual
* expect: phase_error_deg = -150 +- 0.3
* expect: channel_match_db = -100 +- 0.01
.param iq_swap = 1
