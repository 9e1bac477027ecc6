* ---------------------------------------------------------------------------
* dual_q_leak.case.sp   Q channel takes 2 % of the in-phase product
* ---------------------------------------------------------------------------
* Y = sin + 0.02 cos: at 30 deg the amplitude reads +0.877 % and the phase
* +0.852 deg, both worse than at 120 deg (-0.865 %, +0.289 deg).
* bench: dual
* expect: q_leak_pct = 2.0 +- 0.05
* expect: amplitude_error_pct = 0.877 +- 0.1
* expect: phase_error_deg = 0.852 +- 0.1
* expect: q_error_code7_db = 0 +- 0.01
.param q_leak = 0.02
