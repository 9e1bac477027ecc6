* ---------------------------------------------------------------------------
* offset_cm_en_drops.case.sp   cm_en falling inside the window gives no figure
* ---------------------------------------------------------------------------
* cm_en falls at 0.6 ms, inside the window from 0.25 ms to 1.25 ms.
* bench: offset
* expect: no vout_mv
.param offset = 3m
.param cm_sleep_at = 0.6m
