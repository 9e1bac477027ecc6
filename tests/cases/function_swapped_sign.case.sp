* ---------------------------------------------------------------------------
* function_swapped_sign.case.sp   Output of the wrong sign gives no figure
* ---------------------------------------------------------------------------
* bench: function
* expect: no error_db
.param gain_factor = -1
