* ---------------------------------------------------------------------------
* function_never_ready.case.sp   A macro that never wakes gives no figure
* ---------------------------------------------------------------------------
* The output still carries the right gain; only ready stays low.
* bench: function
* expect: no error_db
* expect: no ready_us
.param ready_never = 1
