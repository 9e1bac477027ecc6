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
.param mute_early      = 0
.param mute_late       = 0
.param mute_switch     = 12m
.param cm_offset       = 0
.param cm_pin_slope    = 0
.param ready_tau       = 14.427u
.param ready_pin_slope = 0
.param analog_current  = 100u
.param digital_current = 1u
.param ladder_error1   = 0
.param ladder_error7   = 0

* ---------------------------------------------------------------------------
* Lock-in macro
* ---------------------------------------------------------------------------
* The output is 12.5 n gain_factor times the pin difference, lagged by an RC
* of phase_rc and multiplied by the sign of the reference, plus offset.

.subckt crila vdda vddd vss inp inn ref gain2 gain1 gain0 pd clk outp outn ready

* input bias
bmid   mid vss v = v(vdda, vss) / 2
rbiasp inp mid 1meg
rbiasn inn mid 1meg
rloadp inp mid {pin_load}
rloadn inn mid {pin_load}

* code
bcode code vss v = (v(gain2, vss) > v(vdda, vss) / 2 ? 4 : 0)
+ + (v(gain1, vss) > v(vdda, vss) / 2 ? 2 : 0) + (v(gain0, vss) > v(vdda, vss) / 2 ? 1 : 0)

* input lag and mixer
bdiff diff vss v = signal_scale * v(inp, inn)
rlag  diff lag 1k
clag  lag vss {phase_rc / 1k + 1e-18}
bsign sign vss v = tanh((v(ref, vss) - v(vdda, vss) / 2) / 0.01)
bleak leak vss v = time < mute_switch ? mute_early : mute_late
bdemod demod vss v = (v(code) > 0.5 ? 12.5 * gain_factor * v(code) : 12.5 * v(leak))
+ * v(lag) * v(sign) + offset

* outputs
bcm  cm vss v = v(vdda, vss) / 2 + cm_offset
+ + cm_pin_slope * ((v(inp, vss) + v(inn, vss)) / 2 - v(vdda, vss) / 2)
boutp outp vss v = v(cm) + v(demod) / 2
boutn outn vss v = v(cm) - v(demod) / 2

* ready after a delay of ready_tau ln 2 from pd falling
bawake awake vss v = v(pd, vss) < v(vddd, vss) / 2 ? 1 : 0
rramp  awake ramp {ready_tau / 1n}
cramp  ramp vss 1n
bready ready vss v = v(ramp) > 0.5 + ready_pin_slope
+ * ((v(inp, vss) + v(inn, vss)) / 2 - v(vdda, vss) / 2) ? v(vddd, vss) : 0

* supply currents
ianalog  vdda vss {analog_current}
idigital vddd vss {digital_current}
.ends crila

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* Code n passes (n/8)(1 + error) of the input current to out, the rest to the
* dump. The error is set for codes 1 and 7.

.subckt crila_divider vdda vss in out dump gain2 gain1 gain0
bcode code vss v = (v(gain2, vss) > v(vdda, vss) / 2 ? 4 : 0)
+ + (v(gain1, vss) > v(vdda, vss) / 2 ? 2 : 0) + (v(gain0, vss) > v(vdda, vss) / 2 ? 1 : 0)
berror error vss v = v(code) > 6.5 ? ladder_error7 : (v(code) < 1.5 ? ladder_error1 : 0)
vsense in dump 0
bmove  dump out i = v(code) / 8 * (1 + v(error)) * i(vsense)
.ends crila_divider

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
