* ---------------------------------------------------------------------------
* ideal_macro.sp   Behavioural stand-ins with closed-form bench answers
* ---------------------------------------------------------------------------
* Test input only. Each bench's own measurement runs on these elements, whose
* figures follow from the parameters below. A case file sets the parameters
* after including this file.

.param gain_factor     = 1
.param offset          = 0
.param phase_rc        = 0
.param signal_scale    = 1
.param pin_load        = 1e12
.param vcm_in_offset   = 0
.param mute_early      = 0
.param mute_late       = 0
.param mute_switch     = 12m
.param cm_offset       = 0
.param cm_pin_slope    = 0
.param ready_tau       = 14.427u
.param ready_pin_slope = 0
.param ready_never     = 0
.param sleep_at        = 1k
.param cm_sleep_at     = 1k
.param analog_current  = 100u
.param digital_current = 1u
.param ladder_error1   = 0
.param ladder_error7   = 0
.param loop_rf         = 1k
.param loop_rg         = 1k
.param dm_dc           = 2000
.param dm_p1           = 1k
.param dm_p2           = 1meg
.param dm_step         = 0
.param cm_dc           = 3000
.param cm_p1           = 100
.param cm_p2           = 400k
.param cm_step         = 0
.param cm_sign         = 1
.param boost_dc        = 300
.param boost_p1        = 10k
.param boost_p2        = 5meg
.param boost_p2_n      = 5meg
.param boost_p_dual    = 1e12
.param boost_p_single  = 1e12
.param bias_scale      = 1
.param bias_tau        = 0
.param mixer_swap      = 0
.param q_gain_factor   = 1
.param q_offset        = 0
.param q_leak          = 0
.param q_never         = 0
.param iq_swap         = 0
.param dual_gain_shift = 0
.param move_dual_high  = 0
.param move_dual_low   = 0
.param analog_q_current = 0
.param analog_pd_dual  = 0
.param q_cm_offset     = 0

* ---------------------------------------------------------------------------
* Lock-in macro
* ---------------------------------------------------------------------------
* The output is 12.5 n gain_factor times the pin difference, lagged by an RC
* of phase_rc and multiplied by the sign of the reference, plus offset. The
* quadrature outputs do the same on refq with q_gain_factor and q_offset, and
* take q_leak of the in-phase product, while the latched dual is high.

.subckt crila vdda vddd vss inp inn ref gain2 gain1 gain0 pd clk outp outn ready
+ refq dual outqp outqn

* input bias, held vcm_in_offset away from VDD/2
bvcm_in vcm_in vss v = v(vdda, vss) / 2 + vcm_in_offset
rbiasp  inp vcm_in 1meg
rbiasn  inn vcm_in 1meg
rloadp  inp vcm_in {pin_load}
rloadn  inn vcm_in {pin_load}

* code
bcode code vss v = (v(gain2, vss) > v(vdda, vss) / 2 ? 4 : 0)
+ + (v(gain1, vss) > v(vdda, vss) / 2 ? 2 : 0) + (v(gain0, vss) > v(vdda, vss) / 2 ? 1 : 0)

* dual latch, following the pin within about 1 us while pd is high
bdual_en dual_en vss i = v(pd, vss) > v(vddd, vss) / 2
+ ? (v(dual_en, vss) - (v(dual, vss) > v(vddd, vss) / 2 ? 1 : 0)) * 1m : 0
cdual_en dual_en vss 1n
rdual_en dual_en vss 1e12

* input lag and mixers
bdiff diff vss v = signal_scale * v(inp, inn)
rlag  diff lag 1k
clag  lag vss {phase_rc / 1k + 1e-18}
bsign sign vss v = tanh((v(ref, vss) - v(vdda, vss) / 2) / 0.01)
bsignq signq vss v = tanh((v(refq, vss) - v(vdda, vss) / 2) / 0.01)
bleak leak vss v = time < mute_switch ? mute_early : mute_late
bdemod demod vss v = (v(code) > 0.5 ? 12.5 * gain_factor * (1 + dual_gain_shift * v(dual_en)) * v(code)
+ : 12.5 * v(leak)) * v(lag) * v(sign) + offset
bdemodq demodq vss v = v(dual_en) > 0.5
+ ? 12.5 * q_gain_factor * v(code) * v(lag) * (v(signq) + q_leak * v(sign)) + q_offset : 0

* outputs, swapped between the channels by iq_swap; a change of the dual pin
* moves all four by move_dual_high or move_dual_low per supply, as the latch
* stands
bmove move vss v = (v(dual_en) > 0.5 ? move_dual_high : move_dual_low) * v(dual, vss) / v(vdda, vss)
bcm  cm vss v = v(vdda, vss) / 2 + cm_offset + v(move)
+ + cm_pin_slope * ((v(inp, vss) + v(inn, vss)) / 2 - v(vdda, vss) / 2)
bchanneli channeli vss v = iq_swap > 0.5 ? v(demodq) : v(demod)
bchannelq channelq vss v = iq_swap > 0.5 ? v(demod) : v(demodq)
boutp outp vss v = v(cm) + v(channeli) / 2
boutn outn vss v = v(cm) - v(channeli) / 2
boutqp outqp vss v = v(cm) + q_cm_offset + v(channelq) / 2
boutqn outqn vss v = v(cm) + q_cm_offset - v(channelq) / 2

* ready after a delay of ready_tau ln 2 from pd falling, never while pd is
* high or with ready_never set, and low again from sleep_at; the internal
* enable cm_en rises at a third of the ramp and falls again at cm_sleep_at,
* and cm_en_q with it while the latched dual is high and q_never is clear
bawake awake vss v = v(pd, vss) < v(vddd, vss) / 2 ? 1 : 0
rramp  awake ramp {ready_tau / 1n}
cramp  ramp vss 1n
bready ready vss v = v(ramp) > 0.5 + ready_pin_slope
+ * ((v(inp, vss) + v(inn, vss)) / 2 - v(vdda, vss) / 2)
+ && v(awake) > 0.5 && ready_never < 0.5 && time < sleep_at ? v(vddd, vss) : 0
bcm_en cm_en vss v = v(ramp) > 0.3 && time < cm_sleep_at ? v(vddd, vss) : 0
bcm_en_q cm_en_q vss v = v(ramp) > 0.3 && time < cm_sleep_at && v(dual_en) > 0.5
+ && q_never < 0.5 ? v(vddd, vss) : 0

* supply currents, the Q channel's share while it is awake
ianalog  vdda vss {analog_current}
bianalogq vdda vss i = analog_q_current * v(dual_en) * v(awake)
bianalogpd vdda vss i = analog_pd_dual * v(dual_en) * (1 - v(awake))
idigital vddd vss {digital_current}
.ends crila

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* Code n passes (n/8)(1 + error) of the input current to out, the rest to the
* dump. The error is set for codes 1 and 7. Its share comes from vss, not the
* dump, because a dump that gave more than its input would make a runaway
* common-mode loop with the capacitance on the core's inputs.

.subckt crila_divider vdda vss in out dump gain2 gain1 gain0
bcode code vss v = (v(gain2, vss) > v(vdda, vss) / 2 ? 4 : 0)
+ + (v(gain1, vss) > v(vdda, vss) / 2 ? 2 : 0) + (v(gain0, vss) > v(vdda, vss) / 2 ? 1 : 0)
berror error vss v = v(code) > 6.5 ? ladder_error7 : (v(code) < 1.5 ? ladder_error1 : 0)
vsense in dump 0
bmove  dump out i = v(code) / 8 * i(vsense)
bextra vss  out i = v(code) / 8 * v(error) * i(vsense)
.ends crila_divider

* ---------------------------------------------------------------------------
* Loop blocks
* ---------------------------------------------------------------------------
* Linear stand-ins for the loops bench. The OTA's differential gain is
* dm_dc (1 + dm_step n) with poles at dm_p1 and dm_p2, and its common-mode
* gain cm_sign cm_dc (1 + cm_step n) with poles at cm_p1 and cm_p2, n being the code
* on the gain pins, which a loops case declares global. The feedback network
* is Rf from each output to the opposite input and Rg from each input to
* ground, so the differential loop gain is dm_dc (1 + dm_step n) Rg / (Rf + Rg).
* The boost loop of each transconductor half is boost_dc with poles at
* boost_p1 and boost_p2.

.subckt crila_ota vdda vss inp inn outp outn senp senn vcm ibn_ota bias_en cm_en
bcode code vss v = (v(gain2, vss) > v(vdda, vss) / 2 ? 4 : 0)
+ + (v(gain1, vss) > v(vdda, vss) / 2 ? 2 : 0) + (v(gain0, vss) > v(vdda, vss) / 2 ? 1 : 0)
bd0 d0 vss v = dm_dc * (1 + dm_step * v(code)) * v(inp, inn)
rd1 d0 d1 1k
cd1 d1 vss {1 / (6.283185307 * dm_p1 * 1k)}
ed2 d2a vss d1 vss 1
rd2 d2a d2 1k
cd2 d2 vss {1 / (6.283185307 * dm_p2 * 1k)}
bc0 c0 vss v = cm_sign * cm_dc * (1 + cm_step * v(code)) * ((v(senp) + v(senn)) / 2 - v(vcm))
rc1 c0 c1 1k
cc1 c1 vss {1 / (6.283185307 * cm_p1 * 1k)}
ec2 c2a vss c1 vss 1
rc2 c2a c2 1k
cc2 c2 vss {1 / (6.283185307 * cm_p2 * 1k)}
boutp outp vss v = v(vcm) + v(d2) / 2 - v(c2)
boutn outn vss v = v(vcm) - v(d2) / 2 - v(c2)
rbias ibn_ota vss 100k
.ends crila_ota

.subckt crila_tia_feedback outp outn inp inn vss
rfp outn inp {loop_rf}
rfn outp inn {loop_rf}
rgp inp vss {loop_rg}
rgn inn vss {loop_rg}
.ends crila_tia_feedback

.subckt crila_core vdda vss ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en
xmixer vdda vss ref inp_i inn_i mixp mixn crila_mixer
xdivp  vdda vss mixp tiap dump gain2 gain1 gain0 crila_divider
xdivn  vdda vss mixn tian dump gain2 gain1 gain0 crila_divider
xrdump dump vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=215
xota   vdda vss tiap tian drvp drvn outp outn vcm ibn_ota bias_en cm_en crila_ota
xfb    outp outn tiap tian vss crila_tia_feedback
.ends crila_core

.subckt crila_mixer vdda vss ref inp_i inn_i outp_i outn_i
* 1 kOhm straight while ref is high and crossed while it is low, with a
* smooth change of conductance at the edge; mixer_swap crosses the outputs
bhigh high vss v = 0.5 + 0.5 * tanh(40 * (v(ref, vss) / v(vdda, vss) - 0.5))
bphase phase vss v = v(high) * (1 - mixer_swap) + (1 - v(high)) * mixer_swap
bstraightp inp_i outp_i i = v(inp_i, outp_i) / 1k * v(phase)
bstraightn inn_i outn_i i = v(inn_i, outn_i) / 1k * v(phase)
bcrossp    inp_i outn_i i = v(inp_i, outn_i) / 1k * (1 - v(phase))
bcrossn    inn_i outp_i i = v(inn_i, outp_i) / 1k * (1 - v(phase))
rop outp_i vss 1meg
ron outn_i vss 1meg
.ends crila_mixer

* Each current output sinks like a conductance of bias_scale / 100 kOhm. With
* bias_tau set, the sinks follow bias_en through an RC of bias_tau.

.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q
bvcm   vcm    vss v = v(vdda, vss) / 2
bvcmin vcm_in vss v = v(vdda, vss) / 2
bon    on     vss v = bias_tau > 0 && v(bias_en, vss) < v(vdda, vss) / 2 ? 0 : 1
ron    on     lag 1k
clag   lag    vss {bias_tau / 1k + 1e-18}
bgm    ibn_gm  vss i = bias_scale * v(lag, vss) * v(ibn_gm, vss) / 100k
bota   ibn_ota vss i = bias_scale * v(lag, vss) * v(ibn_ota, vss) / 100k
botaq  ibn_ota_q vss i = (v(bias_en_q, vss) > v(vdda, vss) / 2 ? bias_scale : 0)
+ * v(ibn_ota_q, vss) / 100k
.ends crila_bias

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
rinp inp vcm_in 1meg
rinn inn vcm_in 1meg
rop outp_i vcm_in 20meg
ron outn_i vcm_in 20meg
roqp outqp_i vcm_in 20meg
roqn outqn_i vcm_in 20meg
xboostp vss drainp sensep bias_en_q crila_boost_stand_in p2={boost_p2}
xboostn vss drainn sensen bias_en_q crila_boost_stand_in p2={boost_p2_n}
.ends crila_transconductor

* The boost loop of each side: boost_dc with poles at boost_p1 and p2, from
* the sense port to the drain port. The minus side's second pole is
* boost_p2_n, so a case can make either side the worse. A third pole follows
* at boost_p_dual with the Q pair enabled and at boost_p_single without it.
.subckt crila_boost_stand_in vss drain sense en_q p2=5meg
bb0 b0 vss v = -boost_dc * v(sense, vss)
rb1 b0 b1 1k
cb1 b1 vss {1 / (6.283185307 * boost_p1 * 1k)}
eb2 b2a vss b1 vss 1
rb2 b2a b2 1k
cb2 b2 vss {1 / (6.283185307 * p2 * 1k)}
eb3 b3a vss b2 vss 1
rb3 b3a b3 1k
cb3 b3 vss {1 / (6.283185307 * boost_p_dual * 1k)}
rb4 b3a b4 1k
cb4 b4 vss {1 / (6.283185307 * boost_p_single * 1k)}
bdrain drain vss v = v(en_q, vss) > 0.9 ? v(b3, vss) : v(b4, vss)
.ends crila_boost_stand_in

.subckt crila_transconductor_bias vdda vss vbp bias_en vbn en_b vcp
rbp vbp vss 100k
rbn vbn vss 100k
ren en_b vss 100k
rcp vcp vss 100k
.ends crila_transconductor_bias

.subckt crila_transconductor_half vdda vss pin vcm_in source drain sense vbp vbn vcp en_b out
bb0 b0 vss v = -boost_dc * v(sense, vss)
rb1 b0 b1 1k
cb1 b1 vss {1 / (6.283185307 * boost_p1 * 1k)}
eb2 b2a vss b1 vss 1
rb2 b2a b2 1k
cb2 b2 vss {1 / (6.283185307 * boost_p2 * 1k)}
edrain drain vss b2 vss 1
rsource source vss 1k
rout out vss 1k
.ends crila_transconductor_half

.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
r a b {1000 * l / w}
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r d s 100k
.ends sky130_fd_pr__pfet_01v8

* ---------------------------------------------------------------------------
* Kit cells used by the benches
* ---------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
bx X VGND v = v(VPWR, VGND) / 2 * (1 - tanh((v(A, VGND) - v(VPWR, VGND) / 2) / 0.02)
+ * tanh((v(B, VGND) - v(VPWR, VGND) / 2) / 0.02))
.ends sky130_fd_sc_hd__xor2_1

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx X VGND v = v(VPWR, VGND) / 2 * (1 + tanh((v(A, VGND) - v(VPWR, VGND) / 2) / 0.02))
.ends sky130_fd_sc_hd__buf_2
