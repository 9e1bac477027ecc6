* ---------------------------------------------------------------------------
* crila.sp   CRILA lock-in amplifier macro
* ---------------------------------------------------------------------------

.subckt crila vdda vddd vss inp inn ref gain2 gain1 gain0 pd clk outp outn ready
+ refq dual outqp outqn

* wake-up sequencer
* dual is latched while pd is high. The Q core's enables and gain bits come
* from the latch, so with dual low its ladders send every current to its dump
* and isolate its TIA.
xsequencer vddd vss clk pd dual gain2 gain1 gain0 bias_en cm_en ready
+ bias_en_q cm_en_q gainq2 gainq1 gainq0 crila_sequencer

* bias and references
xbias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q crila_bias

* transconductor, I and Q output pairs
xgm vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i gm_drainp gm_drainp
+ gm_drainn gm_drainn bias_en_q outqp_i outqn_i crila_transconductor

* in-phase core
xcore vdda vss ref outp_i outn_i outp outn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

* quadrature core
xcoreq vdda vss refq outqp_i outqn_i outqp outqn outqp outqn gainq2 gainq1 gainq0
+ vcm vcm_in ibn_ota_q bias_en_q cm_en_q crila_core

* wire loads
cw_bias_en    bias_en    vss 50f
cw_cm_en      cm_en      vss 50f
cw_bias_en_q  bias_en_q  vss 50f
cw_cm_en_q    cm_en_q    vss 50f
cw_gainq2     gainq2     vss 30f
cw_gainq1     gainq1     vss 30f
cw_gainq0     gainq0     vss 30f
cw_outp_i     outp_i     vss 30f
cw_outn_i     outn_i     vss 30f
cw_outqp_i    outqp_i    vss 30f
cw_outqn_i    outqn_i    vss 30f
cw_vcm        vcm        vss 30f
cw_vcm_in     vcm_in     vss 50f
cw_ibn_gm     ibn_gm     vss 30f
cw_ibn_ota    ibn_ota    vss 30f
cw_ibn_ota_q  ibn_ota_q  vss 30f
.ends crila
