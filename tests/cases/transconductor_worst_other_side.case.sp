* ---------------------------------------------------------------------------
* transconductor_worst_other_side.case.sp   Each worst from the other side
* ---------------------------------------------------------------------------
* Against transconductor_known, the PMOS margin is worst on the plus side,
* M1's on the minus side, the cascode's on the plus side, and the high
* output margin at the DC source cascode. The gm error of -5 % is worst from
* the negative step (-6 % with the Q pair's -0.2 %, scaled by the ladder
* stand-in, 0.0187 % smaller).
* With 1.0 uA into the 18.69 kOhm ladder at 0.6 V the copy cascode's margin
* is 218.74 mV. The boost loop is worst on the plus side (poles at 10 kHz
* and 1.5 MHz, 38.97 deg). The Q pair takes 0.2 % off the I transfer, the Q
* gm error is -3 %, worst from -v (-4.02 %), and the minus Q output leaks
* more (2 nA). The Q high end is limited by the DC source cascode (50 mV).
* bench: transconductor
* expect: pmos_margin_mv = 150 +- 1
* expect: m1_margin_mv = 200 +- 1
* expect: cascode_margin_mv = 150 +- 1
* expect: out_low_margin_mv = 218.74 +- 1
* expect: out_high_margin_mv = 50 +- 1
* expect: boost_phase_margin_deg = 38.974 +- 0.5
* expect: boost_ugb_mhz = 1.874 +- 0.03
* expect: gm_error_pct = -6.2075 +- 0.02
* expect: gm_error_nominal_pct = -5.2077 +- 0.02
* expect: gm_error_q_pct = -4.018 +- 0.02
* expect: q_to_i_pct = 2.3099 +- 0.01
* expect: i_mode_shift_pct = -0.2 +- 0.005
* expect: q_off_current_na = 2.0 +- 0.01
* expect: out_low_margin_q_mv = 268.74 +- 1
* expect: out_high_margin_q_mv = 50 +- 1
* expect: offset_ua = -0.24995 +- 0.002
.param case_rdeg          = 2k
.param case_gm_error      = -0.05
.param case_bend          = 0.01
.param case_offset        = -0.5m
.param case_cm            = 1.25u
.param case_rout          = 100meg
.param case_wake_tau      = 1u
.param case_leak          = 50n
.param case_supply        = 100u
.param case_pmos_plus     = 0.15
.param case_pmos_minus    = 0.3
.param case_m1_plus       = 0.3
.param case_m1_minus      = 0.2
.param case_cascode_plus  = 0.15
.param case_cascode_minus = 0.3
.param case_boost_dc_p    = 300
.param case_boost_p1_p    = 10k
.param case_boost_p2_p    = 1.5meg
.param case_boost_dc_n    = 300
.param case_boost_p1_n    = 10k
.param case_boost_p2_n    = 5meg
.param case_high          = 0.05
.param case_source        = 0.3
.param case_gm_error_q    = -0.03
.param case_i_shift       = -0.002
.param case_vcm_q_drop    = 0.05
.param case_source_q      = 0.3
.param case_supply_q      = 20u
.param case_q_leak_p      = 1n
.param case_q_leak_n      = 2n
.param case_boost_p2q_p   = 1.5meg
.param case_boost_p2q_n   = 5meg
.include tests/cases/transconductor_stand_in.inc
