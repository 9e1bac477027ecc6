* ---------------------------------------------------------------------------
* core_swapped_mixer.case.sp   Mixer outputs crossed, so the sign flips
* ---------------------------------------------------------------------------
* bench: core
* expect: no error_code7_db
.global gain2 gain1 gain0
.param loop_rf = 100k
.param loop_rg = 1e12
.param dm_dc   = 1e6
.param dm_p1   = 200
.param dm_p2   = 1g
.param mixer_swap = 1
