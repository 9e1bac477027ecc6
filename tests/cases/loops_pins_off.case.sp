* ---------------------------------------------------------------------------
* loops_pins_off.case.sp   Pins far from vcm_in: the run must stop
* ---------------------------------------------------------------------------
* The input bias strings return to vss instead of vcm_in, as a transient
* operating point leaves the pins on their coupling capacitors. No margin may
* be printed.
* bench: loops
* expect: no dm_phase_margin_deg
* expect: no cm_phase_margin_deg
* expect: no boost_phase_margin_deg
.global gain2 gain1 gain0

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i
rinp inp vss 1meg
rinn inn vss 1meg
rop outp_i vcm_in 20meg
ron outn_i vcm_in 20meg
roqp outqp_i vcm_in 20meg
roqn outqn_i vcm_in 20meg
xboostp vss drainp sensep bias_en_q crila_boost_stand_in p2={boost_p2}
xboostn vss drainn sensen bias_en_q crila_boost_stand_in p2={boost_p2_n}
.ends crila_transconductor
