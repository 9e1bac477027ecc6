* ---------------------------------------------------------------------------
* function_dead_pins.case.sp   No signal at the pins gives no figure
* ---------------------------------------------------------------------------
* bench: function
* expect: no error_db
.param pin_load = 1
