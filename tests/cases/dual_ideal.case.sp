* ---------------------------------------------------------------------------
* dual_ideal.case.sp   Two equal, exact channels
* ---------------------------------------------------------------------------
* bench: dual
* expect: q_error_code1_db = 0 +- 0.005
* expect: q_error_code7_db = 0 +- 0.005
* expect: q_leak_pct = 0 +- 0.05
* expect: channel_match_db = 0 +- 0.005
* expect: amplitude_error_pct = 0 +- 0.1
* expect: phase_error_deg = 0 +- 0.1
* expect: i_mode_shift_db = 0 +- 0.005
* expect: mode_change_mv = 0 +- 0.01
.param gain_factor = 1
