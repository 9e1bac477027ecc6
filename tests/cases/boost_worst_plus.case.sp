* ---------------------------------------------------------------------------
* boost_worst_plus.case.sp   Q pair enabled and plus side worse
* ---------------------------------------------------------------------------
* The plus loop has its second pole at 5 MHz with the Q pair disabled
* (62.29 deg) and at 1.5 MHz with it enabled (38.97 deg); the minus loop is
* 100 with poles at 10 kHz and 20 MHz in both states (87.71 deg, unity at
* 1.0 MHz).
* bench: boost
* expect: phase_margin_q_off_p_deg = 62.287 +- 0.5
* expect: phase_margin_q_off_n_deg = 87.715 +- 0.5
* expect: phase_margin_q_on_p_deg = 38.974 +- 0.5
* expect: phase_margin_q_on_n_deg = 87.715 +- 0.5
* expect: unity_q_on_n_mhz = 0.9987 +- 0.02
* expect: phase_margin_q_off_deg = 62.287 +- 0.5
* expect: phase_margin_q_on_deg = 38.974 +- 0.5
* expect: phase_margin_deg = 38.974 +- 0.5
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
.param case_boost_dc_n = 100
.param case_boost_p2_n = 20meg
.param case_gm_error_q    = 0
.param case_i_shift       = 0
.param case_vcm_q_drop    = 0
.param case_source_q      = 0.5
.param case_supply_q      = 20u
.param case_q_leak_p      = 0
.param case_q_leak_n      = 0
.param case_boost_p2q_p   = 1.5meg
.param case_boost_p2q_n   = 20meg
.include tests/cases/transconductor_stand_in.inc
