* ---------------------------------------------------------------------------
* ota_stand_in.inc   Linear OTA stand-in with preset and wake-up
* ---------------------------------------------------------------------------
* Included by the ota cases after they set the case_* parameters. The
* differential output is case_dm (vin + case_offset) with poles at case_p1
* and case_p2. The common mode sits case_preset above vcm until cm_en rises,
* then settles with case_tau. The outputs have a common-mode resistance of
* case_cm_rout and none for the difference, so a discharged filter's
* 160 kOhm pulls that copy's common mode low. The feedback is 100 kOhm from
* each output to the opposite input. The supply draws case_supply once
* bias_en is high, case_leak before, and also feeds the bias input through
* 100 kOhm. The bias block sinks case_ibn from ibn_ota at the operating
* point and case_ibn_woken during the transient, while its bias_en is high, so
* the woken OTA's supply reads case_supply + case_ibn_woken.

.subckt crila_ota vdda vss inp inn outp outn senp senn vcm ibn_ota bias_en cm_en
rbias vdda ibn_ota 100k

* differential path
bd0 d0 vss v = case_dm * (v(inp, inn) + case_offset)
rd1 d0 d1 1k
cd1 d1 vss {1 / (6.283185307 * case_p1 * 1k)}
ed2 d2a vss d1 vss 1
rd2 d2a d2 1k
cd2 d2 vss {1 / (6.283185307 * case_p2 * 1k)}

* common mode, preset then released
bcm0 cm0 vss v = v(cm_en, vss) > v(vdda, vss) / 2 ? 0 : case_preset
rcm  cm0 cm1 1k
ccm  cm1 vss {case_tau / 1k}

boutp drivep vss v = v(vcm, vss) + v(cm1, vss) + v(d2, vss) / 2
+ - case_cm_rout * (i(vsensep) + i(vsensen)) / 2
boutn driven vss v = v(vcm, vss) + v(cm1, vss) - v(d2, vss) / 2
+ - case_cm_rout * (i(vsensep) + i(vsensen)) / 2
vsensep drivep outp 0
vsensen driven outn 0

bsupply vdda vss i = v(bias_en, vss) > v(vdda, vss) / 2 ? case_supply : case_leak
.ends crila_ota

.subckt crila_tia_feedback outp outn inp inn vss
rfp outn inp 100k
rfn outp inn 100k
.ends crila_tia_feedback

.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q
bvcm   vcm     vss v = v(vdda, vss) / 2
bvcmin vcm_in  vss v = v(vdda, vss) / 2
bota   ibn_ota vss i = v(bias_en, vss) > v(vdda, vss) / 2 ? (time > 0 ? case_ibn_woken : case_ibn) : 0
rgm    ibn_gm  vss 100k
.ends crila_bias

.subckt crila_transconductor_bias vdda vss vbp bias_en vbn en_b vcp
rbp vdda vbp 100k
rbn vbn  vss 100k
ren en_b vss 100k
rcp vcp  vss 100k
.ends crila_transconductor_bias
