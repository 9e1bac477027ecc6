* ---------------------------------------------------------------------------
* boost_known.case.sp   Known loops, minus side worse
* ---------------------------------------------------------------------------
* Both loops are 300 with poles at 10 kHz and at 5 MHz (plus, 62.29 deg,
* unity at 2.65 MHz) or 2 MHz (minus, 44.16 deg, unity at 2.08 MHz).
* bench: boost
* expect: phase_margin_p_deg = 62.287 +- 0.5
* expect: unity_p_mhz = 2.651 +- 0.03
* expect: dc_loop_gain_p_db = 49.54 +- 0.05
* expect: phase_margin_n_deg = 44.159 +- 0.5
* expect: unity_n_mhz = 2.080 +- 0.03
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
.include tests/cases/transconductor_stand_in.inc
