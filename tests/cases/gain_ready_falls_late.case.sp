* ---------------------------------------------------------------------------
* gain_ready_falls_late.case.sp   ready falling in the last segment gives no figure
* ---------------------------------------------------------------------------
* ready falls at 21 ms, inside the last in-phase window (code 0, 20.25 ms
* to 21.25 ms).
* bench: gain
* expect: no error_code1_db
* expect: no error_code7_db
* expect: no mute_pct
.param sleep_at = 21m
