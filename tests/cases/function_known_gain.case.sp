* ---------------------------------------------------------------------------
* function_known_gain.case.sp   Gain 0.5 dB above 87.5 at code 7
* ---------------------------------------------------------------------------
* bench: function
* expect: error_db = 0.5 +- 0.02
* expect: ready_us = 10.0 +- 0.2
.param gain_factor = 1.059254
