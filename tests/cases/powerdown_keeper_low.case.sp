* ---------------------------------------------------------------------------
* powerdown_keeper_low.case.sp   vcm_in held 15 mV below VDD/2
* ---------------------------------------------------------------------------
* The pins follow vcm_in through 1 MOhm, so both figures read -15 mV.
* bench: powerdown
* expect: vcm_in_error_mv = -15.0 +- 0.3
* expect: pin_error_mv = -15.0 +- 0.3
* expect: analog_ua = 0.45 +- 0.01
.param analog_current = 0.45u
.param vcm_in_offset  = -15m
