* ---------------------------------------------------------------------------
* model_stand_ins.sp   Behavioural blocks with known model parameters
* ---------------------------------------------------------------------------
* Core: 20 kOhm at each input, 25 kOhm of transresistance per code, 4 mV of
* offset, a 0.4 us pole, 2 nA asleep, 90 uA awake and 5 uA more with cm_en,
* plus the 5 uA drawn by the bench through its OTA bias node.
* Bias and transconductor: 1 MOhm at each pin, 500 uS behind a 1 us pole,
* 10 MOhm at each output, 10 nA asleep and 20 uA awake, plus a 5 uA OTA sink.

.subckt crila_core vdda vss ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en
rinp   inp_i   vcm 20k
rinn   inn_i   vcm 20k
rota   vdda    ibn_ota 50k
btarget target vss v = 25k * (u(v(gain0) - vdd/2) + 2 * u(v(gain1) - vdd/2) + 4 * u(v(gain2) - vdd/2))
+                      * (2 * u(v(ref) - vdd/2) - 1) * (v(inp_i) - v(inn_i)) / 40k + 4m
rpole  target  pole 1k
cpole  pole    vss  400p
boutp  outp    vss v = v(vcm) + v(pole) / 2
boutn  outn    vss v = v(vcm) - v(pole) / 2
bsupply vdda   vss i = 2n + 90u * u(v(bias_en) - vdd/2) + 5u * u(v(cm_en) - vdd/2)
.ends crila_core

.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q
vvcm    vcm     vss {vdd/2}
vvcmin  vcm_in  vss {vdd/2}
bota    ibn_ota vss i = 5u * u(v(bias_en) - vdd/2)
bsupply vdda    vss i = 10n + 20u * u(v(bias_en) - vdd/2)
rgm     ibn_gm  vss 1Meg
.ends crila_bias

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
rbp   inp     vcm_in 1Meg
rbn   inn     vcm_in 1Meg
bdiff diff    vss    v = v(inp) - v(inn)
rlag  diff    lagged 1k
clag  lagged  vss    1n
bgmp  vss outp_i i = 500u * v(lagged) * u(v(bias_en) - vdd/2)
bgmn  vss outn_i i = -500u * v(lagged) * u(v(bias_en) - vdd/2)
rop   outp_i  vcm_in 10Meg
ron   outn_i  vcm_in 10Meg
.ends crila_transconductor

* The core run loads the bias block's ibn_gm with the transconductor's
* input diode, on a supply of its own.
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rdiode d s 100k
.ends sky130_fd_pr__pfet_01v8_lvt
