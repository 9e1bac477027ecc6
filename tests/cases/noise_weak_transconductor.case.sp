* ---------------------------------------------------------------------------
* noise_weak_transconductor.case.sp   A tenth of the transconductance
* ---------------------------------------------------------------------------
* A tenth of 2/Rdeg means the transconductor is off its operating point,
* so the bench must stop rather than print an estimate.
* bench: noise
* expect: no gm_in_1k_nv
* expect: no gm_folded_nv
* expect: no input_peak_uv
.param case_gm = 0.1m
.param case_rn = 10k
.param case_cn = {1 / (6.283185307 * 2k * 10k)}
.param case_rc = 1meg
.include tests/cases/noise_stand_in.inc
