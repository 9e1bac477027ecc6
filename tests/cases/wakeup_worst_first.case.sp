* ---------------------------------------------------------------------------
* wakeup_worst_first.case.sp   The first start is the slowest and worst
* ---------------------------------------------------------------------------
* With the pins 50 mV low the ready threshold drops to 0.3 (5.15 us) and the
* common mode moves from -20 mV to -10 mV, so the first start decides both.
* bench: wakeup
* expect: ready_us = 10.0 +- 0.1
* expect: cm_error_mv = 20.0 +- 0.2
.param cm_offset       = -20m
.param cm_pin_slope    = -0.2
.param ready_pin_slope = 4
