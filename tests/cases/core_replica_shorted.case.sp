* ---------------------------------------------------------------------------
* core_replica_shorted.case.sp   Replica string shorted, so no figure against it
* ---------------------------------------------------------------------------
* bench: core
* expect: error_code7_db = 0 +- 0.02
* expect: no rf_replica_kohm
* expect: no error_own_rf_db
.global gain2 gain1 gain0
.param loop_rf = 100k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 200
.param dm_p2   = 1g

.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
r a b {w > 1 ? 1m : 1000 * l / w}
.ends sky130_fd_pr__res_high_po
