* ---------------------------------------------------------------------------
* crila_core.sp   Mixer, dividers and transimpedance amplifier
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------
* Rf is a string of the same res_high_po unit as Rdeg, so the gain ratio is a
* count of units and the heads cancel.

.subckt crila_rf_unit a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=7.47   $ 2 kOhm, 1.41 um for Rdeg's 0.5 % match
.ends crila_rf_unit

.subckt crila_rf_ten a b vss
xu1  a  n1 vss crila_rf_unit
xu2  n1 n2 vss crila_rf_unit
xu3  n2 n3 vss crila_rf_unit
xu4  n3 n4 vss crila_rf_unit
xu5  n4 n5 vss crila_rf_unit
xu6  n5 n6 vss crila_rf_unit
xu7  n6 n7 vss crila_rf_unit
xu8  n7 n8 vss crila_rf_unit
xu9  n8 n9 vss crila_rf_unit
xu10 n9 b  vss crila_rf_unit
.ends crila_rf_ten

.subckt crila_rf a b vss
xt1 a  m1 vss crila_rf_ten
xt2 m1 m2 vss crila_rf_ten
xt3 m2 m3 vss crila_rf_ten
xt4 m3 m4 vss crila_rf_ten
xt5 m4 b  vss crila_rf_ten
.ends crila_rf

.subckt crila_tia_feedback outp outn inp inn vss
xrfp outn inp vss crila_rf                           $ 50 units, 100 kOhm
xrfn outp inn vss crila_rf

* Cf, 2 pF a side in two units, bottom plates on the low-impedance outputs
xcfp1 inp outn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF unit
xcfp2 inp outn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfn1 inn outp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfn2 inn outp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends crila_tia_feedback

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

.subckt crila_core vdda vss ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en
* drvp and drvn are the OTA's output stage, outp and outn the node where Rf,
* the CMFB sense and the pad meet. The level above joins them, and the loops
* bench breaks each loop between them.

* commutator
xmixer vdda vss ref inp_i inn_i mixp mixn crila_mixer

* dividers into the TIA inputs, dumps joined
xdivp vdda vss mixp tiap dump gain2 gain1 gain0 crila_divider
xdivn vdda vss mixn tian dump gain2 gain1 gain0 crila_divider

* dump keeper
* Only common-mode current reaches it, since the two sides dump opposite
* signal currents. It keeps a DC path at code 0 and holds the dump near the
* TIA inputs so that both ladder terminals sit at one potential.
xrdump dump vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=215   $ 200 kOhm, 0.3 uA of residual moves the dump 60 mV

* transimpedance amplifier, CMFB sensing at the pins
xota vdda vss tiap tian drvp drvn outp outn vcm ibn_ota bias_en cm_en crila_ota
xfb  outp outn tiap tian vss crila_tia_feedback

* antenna diodes
* These ports meet only gates inside the core, and the drawn spines carry
* more metal than those gates may collect, so each gets the smallest kit diode.
xant_ref     vss ref     sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_gain2   vss gain2   sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_gain1   vss gain1   sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_gain0   vss gain0   sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_bias_en vss bias_en sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xant_cm_en   vss cm_en   sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends crila_core
