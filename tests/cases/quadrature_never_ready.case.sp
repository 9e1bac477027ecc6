* ---------------------------------------------------------------------------
* quadrature_never_ready.case.sp   A macro that never wakes gives no figure
* ---------------------------------------------------------------------------
* bench: quadrature
* expect: no leak_pct
* expect: no pin_lead_deg
.param ready_never = 1
