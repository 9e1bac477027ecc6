* ---------------------------------------------------------------------------
* transconductor_known.case.sp   Known margins, gm error and currents
* ---------------------------------------------------------------------------
* The PMOS margin is worst on the minus side, M1's on the plus side and the
* cascode's on the minus side. Rdeg is 2 kOhm, so the ladder stand-in is
* 18.69 kOhm, and against the 100 MOhm output resistance it takes 0.0187 %
* off every current. The gm error is 5 % with the bend adding 1 % at +v and
* taking 1 % at -v, so the worst is +6 % from the positive step. With the
* ladder return at 0.6 V the plus output carries 1.5 uA and sits at
* 0.62808 V, so the copy cascode's margin is 228.08 mV; the high end is
* limited by the DC source at 100 mV. The boost loop is 300 with poles at
* 10 kHz and 5 MHz on the plus side (62.29 deg) and at 10 kHz and 2 MHz on
* the minus side (44.16 deg, unity at 2.08 MHz). The outputs settle to
* 1.5 uA with a 1 us lag from bias_en crossing at 1.01 us, so within 0.1 uA
* after ln(15) us. The figures are taken with the Q pair enabled, which
* adds 0.2 % to the I transfer, so the I error is 1.05 x 1.002 + 0.01 at +v
* (+6.19 %). The Q gm error is 3 %, worst from +v (+3.98 %), so Q against I
* is 1.03 / 1.0521. With the Q pair disabled its plus output leaks 2 nA and
* its minus output 1 nA. The Q cascode gate is 50 mV below vcm_in, so the
* Q copy cascode's margin is 278.08 mV, and the Q DC source limits the Q
* high end at 80 mV. The Q pair draws 20 uA more.
* bench: transconductor
* expect: pmos_margin_mv = 200 +- 1
* expect: m1_margin_mv = 150 +- 1
* expect: cascode_margin_mv = 250 +- 1
* expect: rdeg_ohm = 2000 +- 1
* expect: gm_error_pct = 6.190 +- 0.02
* expect: gm_error_nominal_pct = 5.190 +- 0.02
* expect: gm_ac_error_pct = 5.190 +- 0.02
* expect: gm_error_q_pct = 3.981 +- 0.02
* expect: q_to_i_pct = -2.0996 +- 0.01
* expect: i_mode_shift_pct = 0.2 +- 0.005
* expect: q_off_current_na = 2.0 +- 0.01
* expect: phase_q_deg = 0 +- 0.01
* expect: out_low_margin_q_mv = 278.08 +- 1
* expect: out_high_margin_q_mv = 80 +- 1
* expect: supply_q_on_ua = 120.05 +- 0.5
* expect: phase_deg = 0 +- 0.01
* expect: offset_ua = 0.24995 +- 0.002
* expect: cm_residual_ua = 1.24977 +- 0.002
* expect: cm_residual_signed_ua = 1.24977 +- 0.002
* expect: rout_min_mohm = 100 +- 2
* expect: out_low_margin_mv = 228.08 +- 1
* expect: out_high_margin_mv = 100 +- 1
* expect: boost_phase_margin_p_deg = 62.287 +- 0.5
* expect: boost_phase_margin_n_deg = 44.159 +- 0.5
* expect: boost_phase_margin_deg = 44.159 +- 0.5
* expect: boost_ugb_mhz = 2.080 +- 0.03
* expect: pd_leak_na = 50 +- 1
* expect: supply_ua = 100.05 +- 0.5
* expect: wake_us = 2.718 +- 0.05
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
.param case_boost_dc_n    = 300
.param case_boost_p1_n    = 10k
.param case_boost_p2_n    = 2meg
.param case_high          = 0.2
.param case_source        = 0.1
.param case_gm_error_q    = 0.03
.param case_i_shift       = 0.002
.param case_vcm_q_drop    = 0.05
.param case_source_q      = 0.08
.param case_supply_q      = 20u
.param case_q_leak_p      = 2n
.param case_q_leak_n      = 1n
.param case_boost_p2q_p   = 5meg
.param case_boost_p2q_n   = 2meg
.include tests/cases/transconductor_stand_in.inc
