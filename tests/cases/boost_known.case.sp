* ---------------------------------------------------------------------------
* boost_known.case.sp   Known loops, Q pair disabled and minus side worse
* ---------------------------------------------------------------------------
* Both loops are 300 with poles at 10 kHz and at 5 MHz (plus, 62.29 deg,
* unity at 2.65 MHz) or, with the Q pair disabled, 2 MHz (minus, 44.16 deg,
* unity at 2.08 MHz). With the Q pair enabled both are at 5 MHz.
* bench: boost
* expect: phase_margin_q_off_p_deg = 62.287 +- 0.5
* expect: unity_q_off_p_mhz = 2.651 +- 0.03
* expect: dc_loop_gain_q_off_p_db = 49.54 +- 0.05
* expect: phase_margin_q_off_n_deg = 44.159 +- 0.5
* expect: unity_q_off_n_mhz = 2.080 +- 0.03
* expect: phase_margin_q_on_p_deg = 62.287 +- 0.5
* expect: phase_margin_q_on_n_deg = 62.287 +- 0.5
* expect: unity_q_on_n_mhz = 2.651 +- 0.03
* expect: phase_margin_q_off_deg = 44.159 +- 0.5
* expect: phase_margin_q_on_deg = 62.287 +- 0.5
* expect: phase_margin_deg = 44.159 +- 0.5
.param case_rdeg       = 2k
.param case_gm_error   = 0
.param case_bend       = 0
.param case_offset     = 0
.param case_cm         = 0
.param case_rout       = 100meg
.param case_wake_tau   = 1u
.param case_leak       = 50n
.param case_supply     = 100u
.param case_pmos_plus  = 0.7
.param case_pmos_minus = 0.7
.param case_m1_plus    = 0.5
.param case_m1_minus   = 0.5
.param case_cascode_plus  = 0.6
.param case_cascode_minus = 0.6
.param case_low        = 0.55
.param case_high       = 0.6
.param case_source     = 0.5
.param case_boost_p1_p = 10k
.param case_boost_p1_n = 10k
.param case_boost_dc_p = 300
.param case_boost_p2_p = 5meg
.param case_boost_dc_n = 300
.param case_boost_p2_n = 2meg
.param case_gm_error_q    = 0
.param case_i_shift       = 0
.param case_vcm_q_drop    = 0
.param case_source_q      = 0.5
.param case_supply_q      = 20u
.param case_q_leak_p      = 0
.param case_q_leak_n      = 0
.param case_boost_p2q_p   = 5meg
.param case_boost_p2q_n   = 5meg
.include tests/cases/transconductor_stand_in.inc
