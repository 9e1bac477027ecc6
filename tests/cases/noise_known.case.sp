* ---------------------------------------------------------------------------
* noise_known.case.sp   Thermal noise of known resistors through the estimate
* ---------------------------------------------------------------------------
* 10 kOhm with a 2 kHz corner gives 11.516, 7.142, 4.782 and 3.537 nV/rtHz at
* 1, 3, 5 and 7 kHz (27 C), which fold to 10.661 nV/rtHz and 3.687 uV through
* 87.5 and the filter's 15.6 Hz noise bandwidth. 1 MOhm at the core's output
* gives 128.75 nV/rtHz, 0.507 uV through the filter from 0.1 Hz to 10 kHz.
* bench: noise
* expect: gm_in_1k_nv = 11.516 +- 0.05
* expect: gm_in_3k_nv = 7.142 +- 0.05
* expect: gm_in_7k_nv = 3.537 +- 0.05
* expect: gm_out_1k_pa = 11.516 +- 0.05
* expect: gm_ms = 1.0 +- 0.001
* expect: gm_folded_nv = 10.661 +- 0.05
* expect: gm_filtered_uv = 3.687 +- 0.02
* expect: core_out_10hz_nv = 128.75 +- 0.3
* expect: core_filtered_uv = 0.507 +- 0.01
* expect: output_noise_uv = 3.722 +- 0.02
* expect: input_peak_uv = 0.06682 +- 0.0004
.param case_gm = 1m
.param case_rn = 10k
.param case_cn = {1 / (6.283185307 * 2k * 10k)}
.param case_rc = 1meg
.include tests/cases/noise_stand_in.inc
