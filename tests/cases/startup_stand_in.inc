* ---------------------------------------------------------------------------
* startup_stand_in.inc   Consumer devices of the startup bench
* ---------------------------------------------------------------------------
* Test input only. The consumers' diodes, mirror gates and CMFB gates draw
* nothing here, so each bias output sees only its clamp, the 100 kOhm
* pfet_01v8 of ideal_macro.sp, and keeps the closed-form answers.

* The bias block with its Q sink. The Q sink draws q_scale times the OTA
* sink's current and follows bias_en_q with a lag of q_tau; while bias_en_q
* is low it draws q_leak of its current. With q_tau = 0 it ignores bias_en_q.
.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q
bvcm   vcm    vss v = v(vdda, vss) / 2
bvcmin vcm_in vss v = v(vdda, vss) / 2
bon    on     vss v = bias_tau > 0 && v(bias_en, vss) < v(vdda, vss) / 2 ? 0 : 1
ron    on     lag 1k
clag   lag    vss {bias_tau / 1k + 1e-18}
bonq   onq    vss v = q_tau > 0 && v(bias_en_q, vss) < v(vdda, vss) / 2 ? q_leak : 1
ronq   onq    lagq 1k
clagq  lagq   vss {q_tau / 1k + 1e-18}
bgm    ibn_gm    vss i = bias_scale * v(lag, vss) * v(ibn_gm, vss) / 100k
bota   ibn_ota   vss i = bias_scale * v(lag, vss) * v(ibn_ota, vss) / 100k
botaq  ibn_ota_q vss i = q_scale * bias_scale * v(lagq, vss) * v(ibn_ota_q, vss) / 100k
.ends crila_bias

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r d s 1e12
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r d s 1e12
.ends sky130_fd_pr__nfet_01v8_lvt
