* ---------------------------------------------------------------------------
* noise_dead_transconductor.case.sp   No transconductance, so no input noise
* ---------------------------------------------------------------------------
* With no gain from the pins, the input-referred density and the estimate
* built on it must not come out as finite numbers.
* bench: noise
* expect: no gm_in_1k_nv
* expect: no gm_folded_nv
* expect: no input_peak_uv
.param case_gm = 0
.param case_rn = 10k
.param case_cn = {1 / (6.283185307 * 2k * 10k)}
.param case_rc = 1meg
.include tests/cases/noise_stand_in.inc
