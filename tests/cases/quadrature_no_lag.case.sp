* ---------------------------------------------------------------------------
* quadrature_no_lag.case.sp   An ideal mixer leaks nothing
* ---------------------------------------------------------------------------
* bench: quadrature
* expect: leak_pct = 0.0 +- 0.05
