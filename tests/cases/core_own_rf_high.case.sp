* ---------------------------------------------------------------------------
* core_own_rf_high.case.sp   Rf of 300 kOhm against a 264.894 kOhm replica
* ---------------------------------------------------------------------------
* The core's own Rf is above the replica, so the figure against the replica
* is +1.0810 dB, and 9.5424 dB against the nominal 100 kOhm.
* bench: core
* expect: error_code7_db = 9.5424 +- 0.02
* expect: rf_replica_kohm = 264.894 +- 0.05
* expect: error_own_rf_db = 1.0810 +- 0.02
.global gain2 gain1 gain0
.param loop_rf = 300k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 200
.param dm_p2   = 1g
