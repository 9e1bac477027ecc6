* ---------------------------------------------------------------------------
* dual_mode_low.case.sp   Outputs move more in the single-channel run
* ---------------------------------------------------------------------------
* Raising the pin moves every output by 1.2 mV in the single-channel run and
* dropping it by 0.5 mV in the dual run, so the single-channel run decides.
* bench: dual
* expect: mode_change_mv = 1.2 +- 0.02
.param move_dual_high = 0.5m
.param move_dual_low  = 1.2m
