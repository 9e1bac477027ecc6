* ---------------------------------------------------------------------------
* wakeup_cm_en_drops.case.sp   cm_en falling after ready gives no figure
* ---------------------------------------------------------------------------
* ready rises near 12 us; cm_en falls at 30 us, inside the window to 42 us.
* bench: wakeup
* expect: no ready_us
* expect: no cm_error_mv
.param cm_sleep_at = 30u
