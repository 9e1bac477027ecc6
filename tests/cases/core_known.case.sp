* ---------------------------------------------------------------------------
* core_known.case.sp   Ideal core, gain exactly 2 Rf (7/8) (2/pi)
* ---------------------------------------------------------------------------
* The divider moves 7/8 of the current at code 7, Rf is 100 kOhm with no
* return to ground, and the OTA's loop gain at 1 kHz is about 2e5, so the
* demodulated output matches to a few thousandths of a dB. The stand-in
* replica units are 1 kOhm a square, so the replica reads 264.894 kOhm and
* the core is 8.4614 dB low against it.
* bench: core
* expect: error_code7_db = 0 +- 0.02
* expect: rf_replica_kohm = 264.894 +- 0.05
* expect: error_own_rf_db = -8.4614 +- 0.02
.global gain2 gain1 gain0
.param loop_rf = 100k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 200
.param dm_p2   = 1g
