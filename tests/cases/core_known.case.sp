* ---------------------------------------------------------------------------
* core_known.case.sp   Ideal core, gain exactly 2 Rf (7/8) (2/pi)
* ---------------------------------------------------------------------------
* The divider moves 7/8 of the current at code 7, Rf is 100 kOhm with no
* return to ground, and the OTA's loop gain at 1 kHz is about 2e5, so the
* demodulated output matches to a few thousandths of a dB.
* bench: core
* expect: error_code7_db = 0 +- 0.02
.global gain2 gain1 gain0
.param loop_rf = 100k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 100k
