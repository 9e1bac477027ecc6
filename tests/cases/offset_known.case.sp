* ---------------------------------------------------------------------------
* offset_known.case.sp   A -3.2 mV output offset
* ---------------------------------------------------------------------------
* bench: offset
* expect: vout_mv = -3.2 +- 0.05
.param offset = -3.2m
