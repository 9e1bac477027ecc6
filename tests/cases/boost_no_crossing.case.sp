* ---------------------------------------------------------------------------
* boost_no_crossing.case.sp   A loop that never reaches unity
* ---------------------------------------------------------------------------
* The plus loop's gain is 0.5 at DC, so it has no unity crossing and no
* margin, and the worse-side figure must not be printed at all.
* bench: boost
* expect: unity_missing_p = 1 +- 0
* expect: no phase_margin_p_deg
* expect: phase_margin_n_deg = 62.287 +- 0.5
* expect: no phase_margin_deg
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
.param case_boost_dc_p = 0.5
.param case_boost_p2_p = 5meg
.param case_boost_dc_n = 300
.param case_boost_p2_n = 5meg
.include tests/cases/transconductor_stand_in.inc
