* ---------------------------------------------------------------------------
* wakeup_pins_low.case.sp   The start with the pins 50 mV low is the worst
* ---------------------------------------------------------------------------
* With the pins 50 mV low the ready threshold rises to 0.7 (17.37 us) and the
* common mode moves from 2 mV to 12 mV. With them 50 mV high the threshold
* drops to 0.3 and the common mode reads -8 mV, so the third start decides
* both.
* bench: wakeup
* expect: ready_us = 17.37 +- 0.1
* expect: cm_error_mv = 12.0 +- 0.2
.param cm_offset       = 2m
.param cm_pin_slope    = -0.2
.param ready_pin_slope = -4
