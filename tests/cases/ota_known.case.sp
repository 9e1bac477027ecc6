* ---------------------------------------------------------------------------
* ota_known.case.sp   Known gain, unity, offset, currents and settling
* ---------------------------------------------------------------------------
* Gain 2000 with poles at 1 kHz and 1 MHz crosses unity at 1.2496 MHz with
* 38.71 deg of margin. The servo holds the inputs at minus the offset. The
* common mode starts 100 mV high, settles with 1 us and is last inside
* 10 mV in the copy whose filter holds its start level (2.356 us, against
* 1.850 us for the discharged copy). The bias block gives 3.5 uA at the
* operating point and 7.4 uA once woken, which the woken supply carries.
* bench: ota
* expect: offset_mv = -1.9990 +- 0.002
* expect: dc_gain_db = 66.02 +- 0.02
* expect: unity_mhz = 1.2496 +- 0.03
* expect: open_loop_margin_deg = 38.71 +- 0.5
* expect: cm_preset_mv = 99.600 +- 0.05
* expect: cm_preset_discharged_mv = 93.416 +- 0.05
* expect: cm_error_mv = 0.616 +- 0.02
* expect: cm_error_discharged_mv = -5.568 +- 0.02
* expect: cm_settle_us = 2.356 +- 0.05
* expect: supply_ua = 127.4 +- 0.1
* expect: pd_leak_na = 40 +- 0.5
* expect: ibn_ota_ua = 3.5 +- 0.01
* expect: ibn_ota_woken_ua = 7.4 +- 0.01
.param case_dm        = 2000
.param case_p1        = 1k
.param case_p2        = 1meg
.param case_offset    = 2m
.param case_preset    = 0.1
.param case_tau       = 1u
.param case_cm_rout   = 1k
.param case_supply    = 120u
.param case_leak      = 40n
.param case_ibn       = 3.5u
.param case_ibn_woken = 7.4u
.include tests/cases/ota_stand_in.inc
