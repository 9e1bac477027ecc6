* ---------------------------------------------------------------------------
* quadrature_known_lag.case.sp   A 0.573 degree lag leaks 1.0 %
* ---------------------------------------------------------------------------
* tan(0.573 deg) is 0.0100, set by an RC of 1.5915 us at 1 kHz.
* bench: quadrature
* expect: leak_pct = 1.0 +- 0.05
.param phase_rc = 1.5915u
