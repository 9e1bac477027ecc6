* ---------------------------------------------------------------------------
* transconductor_missing_node.case.sp   No follower drain net, so no figures
* ---------------------------------------------------------------------------
* The stand-in names the follower drains mid_p and mid_n, so the replicas'
* copies of xplus_mid and xminus_mid float and every operating point fails.
* A replica's Vdsat then keeps its last value, and the bench must print no
* margin and no gm error. (signoff voids such a run on the ngspice error
* itself.)
* bench: transconductor
* expect: no pmos_margin_mv
* expect: no m1_margin_mv
* expect: no cascode_margin_mv
* expect: no gm_error_pct
* expect: no out_low_margin_mv
* expect: no out_high_margin_mv
* expect: no gm_error_q_pct
* expect: no q_to_i_pct
* expect: no i_mode_shift_pct
* expect: no q_off_current_na
* expect: no out_low_margin_q_mv
* expect: no out_high_margin_q_mv
.model case_n nmos level=1 vto=0.5  kp=200u
.model case_p pmos level=1 vto=-0.5 kp=100u

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b case_n w=1u l=1u
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b case_p w=1u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
bgate     ibn_gm         vss v = v(vdda, vss) - 0.9
bvcp      vcp            vss v = v(vdda, vss) - 0.9
bsourcep  source_p       vss v = v(inp, vss) - 0.8
bsourcen  source_n       vss v = v(inn, vss) - 0.8
bmidp     mid_p          vss v = v(source_p, vss) + 0.5
bmidn     mid_n          vss v = v(source_n, vss) + 0.5
bvcasp    xplus_vcas     vss v = v(vdda, vss) - 0.2
bvcasn    xminus_vcas    vss v = v(vdda, vss) - 0.2
rdrainp   sensep         drainp 1k
rdrainn   sensen         drainn 1k
bdrainp   drainp         vss v = v(vdda, vss) - 0.7
bdrainn   drainn         vss v = v(vdda, vss) - 0.7
bcascode  xplus_cascode  vss v = v(vcm_in, vss) - 0.8
bhold_cut xplus_hold_cut vss v = v(vdda, vss) - 0.1
bhold     xplus_hold     vss v = v(vdda, vss) - 0.5
rop       outp_i         vcm_in 20meg
ron       outn_i         vcm_in 20meg
.ends crila_transconductor
