* ---------------------------------------------------------------------------
* noise_stand_in.inc   Resistor-noise stand-ins for the noise bench
* ---------------------------------------------------------------------------
* The transconductor's outputs carry case_gm (pin difference + vn) between
* them, vn being the thermal noise of case_rn across case_cn, and the core's
* differential output is the thermal noise of case_rc. Everything else is
* noiseless or 1 TOhm.

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
ribn  ibn_gm vss 100k
rinp  inp  vcm_in 1e12
rinn  inn  vcm_in 1e12
rnoise noisy vss {case_rn}
cnoise noisy vss {case_cn}
gpinp   vss outp_i inp   inn {case_gm / 2}
gnoisep vss outp_i noisy vss {case_gm / 2}
gpinn   outn_i vss inp   inn {case_gm / 2}
gnoisen outn_i vss noisy vss {case_gm / 2}
.ends crila_transconductor

.subckt crila_core vdda vss ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en
ribn   ibn_ota vss 100k
rinp   inp_i vcm 1e12
rinn   inn_i vcm 1e12
rnoise noisy vss {case_rc}
eoutp  outp vcm noisy vss 0.5
eoutn  outn vcm noisy vss -0.5
.ends crila_core
