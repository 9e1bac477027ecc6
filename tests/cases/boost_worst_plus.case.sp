* ---------------------------------------------------------------------------
* boost_worst_plus.case.sp   Plus side worse
* ---------------------------------------------------------------------------
* The plus loop has its second pole at 1.5 MHz (38.97 deg); the minus loop
* is 100 with poles at 10 kHz and 20 MHz (87.71 deg, unity at 1.0 MHz).
* bench: boost
* expect: phase_margin_p_deg = 38.974 +- 0.5
* expect: phase_margin_n_deg = 87.715 +- 0.5
* expect: unity_n_mhz = 0.9987 +- 0.02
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
.param case_boost_p2_p = 1.5meg
.param case_boost_dc_n = 100
.param case_boost_p2_n = 20meg
.include tests/cases/transconductor_stand_in.inc
