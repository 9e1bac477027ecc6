* ---------------------------------------------------------------------------
* wakeup_first_power_up.case.sp   Pins still low after a short precharge
* ---------------------------------------------------------------------------
* The stand-in charges the pins through 1 MOhm and 10 kOhm into 100 nF, so
* after 0.2 s they sit 0.9 V x 0.9901 x exp(-0.2 / 0.101 s) = 123.0 mV low.
* That raises the ready threshold to 0.623 (14.07 us) and moves the common
* mode by -6.15 mV, more than the 50 mV starts (11.52 us, 2.5 mV), so the
* fifth start decides both.
* bench: wakeup
* expect: precharge_pin_error_mv = -123.0 +- 0.5
* expect: ready_us = 14.07 +- 0.1
* expect: cm_error_mv = 6.15 +- 0.1
.param precharge       = 0.2
.param cm_pin_slope    = 0.05
.param ready_pin_slope = -1
