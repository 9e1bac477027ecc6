* ---------------------------------------------------------------------------
* transconductor_worst_other_side.case.sp   Each worst from the other side
* ---------------------------------------------------------------------------
* Against transconductor_known, the PMOS margin is worst on the plus side,
* M1's on the minus side, the high output margin at the output device, and
* the gm error of -5 % is worst from the negative step (-6 % scaled by the
* ladder stand-in, 0.0495 % smaller).
* bench: transconductor
* expect: pmos_margin_mv = 150 +- 1
* expect: m1_margin_mv = 200 +- 1
* expect: out_high_margin_mv = 50 +- 1
* expect: gm_error_pct = -6.0465 +- 0.02
* expect: gm_error_nominal_pct = -5.047 +- 0.02
* expect: offset_ua = -0.24988 +- 0.002
.param case_rdeg       = 2k
.param case_gm_error   = -0.05
.param case_bend       = 0.01
.param case_offset     = -0.5m
.param case_cm         = 1.25u
.param case_rout       = 100meg
.param case_wake_tau   = 1u
.param case_leak       = 50n
.param case_supply     = 100u
.param case_pmos_plus  = 0.55
.param case_pmos_minus = 0.7
.param case_m1_plus    = 0.6
.param case_m1_minus   = 0.5
.param case_low        = 0.55
.param case_high       = 0.45
.param case_source     = 0.7
.include tests/cases/transconductor_stand_in.inc
