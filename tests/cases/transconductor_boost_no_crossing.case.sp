* ---------------------------------------------------------------------------
* transconductor_boost_no_crossing.case.sp   A boost loop below unity
* ---------------------------------------------------------------------------
* The minus side's loop gain is 0.5 at DC and never crosses unity, so the
* worse-side margin must not be printed; the plus side's is 62.29 deg.
* bench: transconductor
* expect: boost_phase_margin_p_deg = 62.287 +- 0.5
* expect: no boost_phase_margin_n_deg
* expect: no boost_phase_margin_deg
* expect: boost_unity_missing_n = 1 +- 0
.param case_rdeg          = 2k
.param case_gm_error      = 0.05
.param case_bend          = 0.01
.param case_offset        = 0.5m
.param case_cm            = 1.25u
.param case_rout          = 100meg
.param case_wake_tau      = 1u
.param case_leak          = 50n
.param case_supply        = 100u
.param case_pmos_plus     = 0.3
.param case_pmos_minus    = 0.2
.param case_m1_plus       = 0.15
.param case_m1_minus      = 0.3
.param case_cascode_plus  = 0.3
.param case_cascode_minus = 0.25
.param case_boost_dc_p    = 300
.param case_boost_p1_p    = 10k
.param case_boost_p2_p    = 5meg
.param case_boost_dc_n    = 0.5
.param case_boost_p1_n    = 10k
.param case_boost_p2_n    = 5meg
.param case_high          = 0.2
.param case_source        = 0.1
.param case_gm_error_q    = 0.05
.param case_i_shift       = 0
.param case_vcm_q_drop    = 0
.param case_source_q      = 0.1
.param case_supply_q      = 20u
.param case_q_leak_p      = 0
.param case_q_leak_n      = 0
.param case_boost_p2q_p   = 5meg
.param case_boost_p2q_n   = 5meg
.include tests/cases/transconductor_stand_in.inc
