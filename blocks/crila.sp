* ---------------------------------------------------------------------------
* crila.sp   CRILA lock-in amplifier macro
* ---------------------------------------------------------------------------

.subckt crila vdda vddd vss inp inn ref gain2 gain1 gain0 pd clk outp outn ready

* wake-up sequencer
xsequencer vddd vss clk pd bias_en cm_en ready crila_sequencer

* bias and references
xbias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota crila_bias

* transconductor
xgm vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i gm_drainp gm_drainp
+ gm_drainn gm_drainn crila_transconductor

* mixer, dividers and TIA
xcore vdda vss ref outp_i outn_i outp outn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

* wire loads
cw_bias_en bias_en vss 50f
cw_cm_en   cm_en   vss 50f
cw_outp_i  outp_i  vss 30f
cw_outn_i  outn_i  vss 30f
cw_vcm     vcm     vss 30f
cw_vcm_in  vcm_in  vss 50f
cw_ibn_gm  ibn_gm  vss 30f
cw_ibn_ota ibn_ota vss 30f
.ends crila
