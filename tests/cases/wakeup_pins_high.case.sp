* ---------------------------------------------------------------------------
* wakeup_pins_high.case.sp   The start with the pins 50 mV high is the worst
* ---------------------------------------------------------------------------
* The mirror of the pins-low case: 50 mV high raises the ready threshold to
* 0.7 (17.37 us) and moves the common mode from -2 mV to -12 mV, while 50 mV
* low gives 5.15 us and 8 mV, so the fourth start decides both.
* bench: wakeup
* expect: ready_us = 17.37 +- 0.1
* expect: cm_error_mv = 12.0 +- 0.2
.param cm_offset       = -2m
.param cm_pin_slope    = -0.2
.param ready_pin_slope = 4
