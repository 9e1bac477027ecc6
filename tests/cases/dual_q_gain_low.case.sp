* ---------------------------------------------------------------------------
* dual_q_gain_low.case.sp   Q channel 5 % low, both channels offset
* ---------------------------------------------------------------------------
* A Q gain of 0.95 reads -0.446 dB at both codes and against the I channel.
* At 120 deg the amplitude reads -3.73 % and the phase +1.29 deg, both worse
* than at 30 deg (-1.23 %, -1.26 deg). The offsets of 5 mV and -4 mV must be
* subtracted to get these figures.
* bench: dual
* expect: q_error_code1_db = -0.4455 +- 0.01
* expect: q_error_code7_db = -0.4455 +- 0.01
* expect: channel_match_db = -0.4455 +- 0.01
* expect: amplitude_error_pct = -3.726 +- 0.1
* expect: phase_error_deg = 1.289 +- 0.1
* expect: q_leak_pct = 0 +- 0.05
.param q_gain_factor = 0.95
.param offset        = 5m
.param q_offset      = -4m
