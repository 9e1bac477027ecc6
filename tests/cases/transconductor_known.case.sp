* ---------------------------------------------------------------------------
* transconductor_known.case.sp   Known margins, gm error and currents
* ---------------------------------------------------------------------------
* Vdsat is 0.4 V for the PMOS and 0.3 V for the NMOS stand-ins. The PMOS
* margin is worst on the minus side and M1's on the plus side. The gm error
* is 5 % with the bend adding 1 % at +v and taking 1 % at -v, so the worst
* is +6 % from the positive step. The 49.5 kOhm ladder stand-in against the
* 100 MOhm output resistance takes 0.0495 % off every current. The outputs settle to 1.5 uA with a 1 us
* lag from bias_en crossing at 1.01 us, so within 0.1 uA after ln(15) us.
* bench: transconductor
* expect: pmos_margin_mv = 200 +- 1
* expect: m1_margin_mv = 150 +- 1
* expect: cascode_margin_mv = 300 +- 1
* expect: rdeg_ohm = 2000 +- 1
* expect: gm_error_pct = 5.947 +- 0.02
* expect: gm_error_nominal_pct = 4.948 +- 0.02
* expect: gm_ac_error_pct = 4.948 +- 0.02
* expect: phase_deg = 0 +- 0.01
* expect: offset_ua = 0.25 +- 0.002
* expect: cm_residual_ua = 1.25 +- 0.002
* expect: cm_residual_signed_ua = 1.25 +- 0.002
* expect: rout_min_mohm = 100 +- 2
* expect: out_low_margin_mv = 250 +- 1
* expect: out_high_margin_mv = 100 +- 1
* expect: boost_phase_margin_deg = 62.287 +- 0.5
* expect: pd_leak_na = 50 +- 1
* expect: supply_ua = 100.05 +- 0.5
* expect: wake_us = 2.718 +- 0.05
.param case_rdeg       = 2k
.param case_gm_error   = 0.05
.param case_bend       = 0.01
.param case_offset     = 0.5m
.param case_cm         = 1.25u
.param case_rout       = 100meg
.param case_wake_tau   = 1u
.param case_leak       = 50n
.param case_supply     = 100u
.param case_pmos_plus  = 0.7
.param case_pmos_minus = 0.6
.param case_m1_plus    = 0.45
.param case_m1_minus   = 0.6
.param case_low        = 0.55
.param case_high       = 0.6
.param case_source     = 0.5
.include tests/cases/transconductor_stand_in.inc
