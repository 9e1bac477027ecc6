* ---------------------------------------------------------------------------
* transconductor_missing_device.case.sp   No M1 to read, so no margins
* ---------------------------------------------------------------------------
* The stand-in's halves lack the follower M1 and Rdeg, so none of the
* nets that the bench's replicas copy exists. The bench must print neither
* M1's margin nor the gm error. (signoff voids such a run on the ngspice
* error itself.)
* bench: transconductor
* expect: no out_low_margin_mv
* expect: no m1_margin_mv
* expect: no gm_error_pct
.model case_p pmos level=1 vto=-0.5 kp=100u

.subckt case_pfet_only vgs=0.9 vds=0.7
vg g 0 {-vgs}
vd d 0 {-vds}
msky130_fd_pr__pfet_01v8_lvt d g 0 0 case_p w=1u l=1u
.ends case_pfet_only

.subckt case_half_short
xmpa case_pfet_only
.ends case_half_short

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
ribn   ibn_gm vss 100k
rinp   inp vcm_in 1meg
rinn   inn vcm_in 1meg
rop    outp_i vcm_in 20meg
ron    outn_i vcm_in 20meg
xplus  case_half_short
xminus case_half_short
.ends crila_transconductor
