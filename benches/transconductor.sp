CRILA transconductor: gm, phase, residual, headroom, boost loop, power
* ---------------------------------------------------------------------------
* transconductor.sp   Transconductor gm, phase, headroom and boost loop
* ---------------------------------------------------------------------------
* The bias block supplies ibn_gm and vcm_in, and its spare output feeds the
* OTA's input diodes. The pins sit at vcm_in, as the coupling capacitors hold
* them in the macro, with the gm steps and the 1 kHz drive in series. Each
* output goes into a 16 kOhm res_high_po to a VDD/2 source, the ladder's
* input resistance into the TIA's virtual ground, which the OTA holds at vcm.
* The Q outputs go into ladder stand-ins of their own. Figures are taken
* with the Q pair enabled, the worse case for headroom, and the I transfer
* is read again with it disabled. Each boost loop is opened on the block
* itself through its split drain and sense ports. Both blocks are simulated from their extractions, which bring
* their own wiring, so no wire loads are placed here.

.include blocks/crila_bias.sp

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
* The bias block has a supply of its own, so the supply and leakage figures
* are the transconductor's alone.

vsupply vdda    0 {vdd}
vbiasdd vdd_bias 0 {vdd}
vload   vreturn 0 {vdd/2}
ven     bias_en 0 dc {vdd} pwl(0 0 1u 0 1.02u {vdd})
venq    bias_en_q 0 dc {vdd} pwl(0 0 21u 0 21.02u {vdd})

* ---------------------------------------------------------------------------
* Bias block and its other loads
* ---------------------------------------------------------------------------

xbias   vdd_bias 0 bias_en vcm vcm_in ibn_gm ibn_ota 0 vdd_bias crila_bias
xotadia ibn_ota ibn_ota vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ the OTA's input diodes
xotadib ibn_ota ibn_ota vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_vcm    vcm    0 30f
cw_vcm_in vcm_in 0 50f
cw_ibn_gm ibn_gm 0 30f

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

vpins pins  0    {vdd/2}
vinp  inp   pins dc 0 ac 0.5
vinn  inn   pins dc 0 ac 0.5 180

xdut vdda 0 inp inn vcm_in ibn_gm bias_en outp_i outn_i drainp sensep drainn sensen
+ bias_en_q outqp_i outqn_i crila_transconductor

* Tian probes, driver side first, silent outside the loop runs
vprobep drainp sensep dc 0 ac 0
iprobep 0      drainp dc 0 ac 0
vproben drainn sensen dc 0 ac 0
iproben 0      drainn dc 0 ac 0

* ladder stand-in
vsensep outp_i  loadp 0
vsensen outn_i  loadn 0
xloadp  loadp vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadn  loadn vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
cw_outp_i outp_i 0 30f
cw_outn_i outn_i 0 30f
vsenseqp outqp_i loadqp 0
vsenseqn outqn_i loadqn 0
xloadqp  loadqp vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadqn  loadqn vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
cw_outqp_i outqp_i 0 30f
cw_outqn_i outqn_i 0 30f

* ---------------------------------------------------------------------------
* Replicas of the measured devices
* ---------------------------------------------------------------------------
* The extraction is flat and renumbers its devices, so no block device's
* operating point can be read. Each measured device has a replica of the
* schematic's model and size, whose terminals are driven by unity VCVS copies
* of the real device's nets (named as in the extraction). A replica loads
* nothing and shares the real device's operating point. A net missing from
* the extraction leaves a copy's input floating, and the operating point
* fails. Under mismatch a replica draws its own sample and reads as the
* nominal device. The replica sizes must follow blocks/crila_transconductor.sp.

* copies of the nets
ecopy_vdda      copy_vdda      0 vdda                 0 1
ecopy_ibn_gm    copy_ibn_gm    0 ibn_gm               0 1
ecopy_vcm_in    copy_vcm_in    0 vcm_in               0 1
ecopy_inp       copy_inp       0 inp                  0 1
ecopy_inn       copy_inn       0 inn                  0 1
ecopy_drainp    copy_drainp    0 drainp               0 1
ecopy_drainn    copy_drainn    0 drainn               0 1
ecopy_outp_i    copy_outp_i    0 outp_i               0 1
ecopy_source_p  copy_source_p  0 xdut.source_p        0 1
ecopy_source_n  copy_source_n  0 xdut.source_n        0 1
ecopy_mid_p     copy_mid_p     0 xdut.xplus_mid       0 1
ecopy_mid_n     copy_mid_n     0 xdut.xminus_mid      0 1
ecopy_vcas_p    copy_vcas_p    0 xdut.xplus_vcas      0 1
ecopy_vcas_n    copy_vcas_n    0 xdut.xminus_vcas     0 1
ecopy_cascode_p copy_cascode_p 0 xdut.xplus_cascode   0 1
ecopy_vcp       copy_vcp       0 xdut.vcp             0 1
ecopy_hold_cut  copy_hold_cut  0 xdut.xplus_hold_cut  0 1
ecopy_hold      copy_hold      0 xdut.xplus_hold      0 1
ecopy_outqp_i     copy_outqp_i     0 outqp_i               0 1
ecopy_vcm_q       copy_vcm_q       0 xdut.vcm_q            0 1
ecopy_cascode_q_p copy_cascode_q_p 0 xdut.xplus_cascode_q  0 1
ecopy_hold_cut_q  copy_hold_cut_q  0 xdut.xplus_hold_cut_q 0 1
ecopy_hold_q      copy_hold_q      0 xdut.xplus_hold_q     0 1

* PMOS source into the follower drain (xmpa)
xcopy_pmos_p copy_drainp copy_ibn_gm copy_vdda copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_pmos_n copy_drainn copy_ibn_gm copy_vdda copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower M1 (xm1a)
xcopy_m1_p copy_mid_p copy_inp copy_source_p copy_source_p sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_m1_n copy_mid_n copy_inn copy_source_n copy_source_n sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* follower cascode (xm1ca), body on vss
xcopy_cascode_p copy_drainp copy_vcas_p copy_mid_p 0 sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_cascode_n copy_drainn copy_vcas_n copy_mid_n 0 sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* plus output: copy cascode (xm5a), DC source cascode (xm6a), DC source (xmdca)
xcopy_low copy_outp_i copy_vcm_in copy_cascode_p copy_cascode_p sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_high copy_outp_i copy_vcp copy_hold_cut copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_source copy_hold copy_ibn_gm copy_vdda copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=20.38 l=10 ad=5.9102 as=5.9102 pd=41.34 ps=41.34

* plus Q output: copy cascode (xm5qa), DC source cascode (xm6qa), DC source (xmdcqa)
xcopy_low_q copy_outqp_i copy_vcm_q copy_cascode_q_p copy_cascode_q_p sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_high_q copy_outqp_i copy_vcp copy_hold_cut_q copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcopy_source_q copy_hold_q copy_ibn_gm copy_vdda copy_vdda sky130_fd_pr__pfet_01v8_lvt
+ w=20.38 l=10 ad=5.9102 as=5.9102 pd=41.34 ps=41.34

* degeneration unit (xrdeg), current read in series
vcopy_rdeg copy_source_p copy_rdeg 0
xcopy_rdeg copy_rdeg copy_source_n 0 sky130_fd_pr__res_high_po w=1.41 l=7.47

.control
set num_threads=1
save vdda vcm_in vreturn ibn_gm outp_i outn_i drainp drainn
+ xdut.source_p xdut.source_n
+ i(vsupply) i(vsensep) i(vsensen) i(vprobep) i(vproben) i(vcopy_rdeg)
+ i(vsenseqp) i(vsenseqn) copy_outqp_i copy_vcm_q copy_cascode_q_p copy_hold_cut_q copy_hold_q
+ copy_vdda copy_ibn_gm copy_vcm_in copy_inp copy_inn copy_drainp copy_drainn
+ copy_outp_i copy_source_p copy_source_n copy_mid_p copy_mid_n copy_vcas_p
+ copy_vcas_n copy_cascode_p copy_vcp copy_hold_cut copy_hold
+ @m.xcopy_pmos_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcopy_pmos_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcopy_m1_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_m1_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_cascode_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_low.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_high.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcopy_source.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcopy_low_q.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcopy_high_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcopy_source_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* ---------------------------------------------------------------------------
* Operating point and headroom
* ---------------------------------------------------------------------------
* Margins are Vds - Vdsat of the replicas, each the worse of the two sides:
* the PMOS source into the follower drain, M1 and its cascode. A device's
* Vdsat keeps its last value when an operating point fails, so Vds is taken
* from the copied nets in the plot, which a failed run leaves empty.

op
let level = v(vcm_in)
alter vpins dc = $&level
let vdd_level = v(vdda)
set vdd_level = "$&vdd_level"
op
let cm_residual_signed_ua = (i(vsensep) + i(vsensen)) / 2 * 1e6
let cm_residual_ua = abs(cm_residual_signed_ua)
let offset_ua      = (i(vsensep) - i(vsensen)) / 2 * 1e6
let pmos_p    = v(copy_vdda) - v(copy_drainp) - abs(@m.xcopy_pmos_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pmos_n    = v(copy_vdda) - v(copy_drainn) - abs(@m.xcopy_pmos_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1_p      = v(copy_mid_p) - v(copy_source_p) - @m.xcopy_m1_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1_n      = v(copy_mid_n) - v(copy_source_n) - @m.xcopy_m1_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_p = v(copy_drainp) - v(copy_mid_p) - @m.xcopy_cascode_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_n = v(copy_drainn) - v(copy_mid_n) - @m.xcopy_cascode_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pmos_margin_mv = 1000 * pmos_p
if pmos_n < pmos_p
  let pmos_margin_mv = 1000 * pmos_n
end
let m1_margin_mv = 1000 * m1_p
if m1_n < m1_p
  let m1_margin_mv = 1000 * m1_n
end
let cascode_margin_mv = 1000 * cascode_p
if cascode_n < cascode_p
  let cascode_margin_mv = 1000 * cascode_n
end
let drain_v  = v(drainp)
let source_v = v(xdut.source_p)
let ibn_gm_v = v(ibn_gm)
let vcm_in_v = v(vcm_in)
echo "cm_residual_ua = $&cm_residual_ua"
echo "cm_residual_signed_ua = $&cm_residual_signed_ua"
echo "offset_ua = $&offset_ua"
echo "pmos_margin_mv = $&pmos_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "drain_v = $&drain_v"
echo "source_v = $&source_v"
echo "ibn_gm_v = $&ibn_gm_v"
echo "vcm_in_v = $&vcm_in_v"
let mid_level = v(vreturn)
set mid_level = "$&mid_level"
let idiff = (i(vsensep) - i(vsensen)) / 2
set idiff_zero = "$&idiff"
let iqdiff = (i(vsenseqp) - i(vsenseqn)) / 2
set iqdiff_zero = "$&iqdiff"

* ---------------------------------------------------------------------------
* gm at +/- 2.46 mV
* ---------------------------------------------------------------------------
* Rdeg is read from its replica, a res_high_po unit of the same size driven
* by the copies of the two sources, as the slope between the two steps. A
* mismatch sample is then judged against the nominal unit, not against its
* own drawn resistor.

set vin = 2.46e-3
let half = 0.5 * $vin
set half_pos = "$&half"
let half = -0.5 * $vin
set half_neg = "$&half"

alter vinp dc = $half_pos
alter vinn dc = $half_neg
op
let idiff = (i(vsensep) - i(vsensen)) / 2
set idiff_pos = "$&idiff"
let iqdiff = (i(vsenseqp) - i(vsenseqn)) / 2
set iqdiff_pos = "$&iqdiff"
let sources = v(xdut.source_p) - v(xdut.source_n)
set sources_pos = "$&sources"
let rdeg_current = i(vcopy_rdeg)
set rdeg_current_pos = "$&rdeg_current"

alter vinp dc = $half_neg
alter vinn dc = $half_pos
op
let idiff_neg = (i(vsensep) - i(vsensen)) / 2
let iqdiff_neg = (i(vsenseqp) - i(vsenseqn)) / 2
let sources_neg = v(xdut.source_p) - v(xdut.source_n)
let rdeg_ohm = ($sources_pos - sources_neg) / ($rdeg_current_pos - i(vcopy_rdeg))
set rdeg = "$&rdeg_ohm"
let error_pos = 100 * (($idiff_pos - $idiff_zero) * rdeg_ohm / $vin - 1)
let error_neg = 100 * (($idiff_zero - idiff_neg) * rdeg_ohm / $vin - 1)
let gm_error_pct = error_pos
if abs(error_neg) > abs(error_pos)
  let gm_error_pct = error_neg
end
let gm_error_nominal_pct = 100 * (($idiff_pos - idiff_neg) * 2000 / (2 * $vin) - 1)
let error_q_pos = 100 * (($iqdiff_pos - $iqdiff_zero) * rdeg_ohm / $vin - 1)
let error_q_neg = 100 * (($iqdiff_zero - iqdiff_neg) * rdeg_ohm / $vin - 1)
let gm_error_q_pct = error_q_pos
if abs(error_q_neg) > abs(error_q_pos)
  let gm_error_q_pct = error_q_neg
end
let q_to_i_pct = 100 * (($iqdiff_pos - iqdiff_neg) / ($idiff_pos - idiff_neg) - 1)
echo "rdeg_ohm = $&rdeg_ohm"
echo "gm_error_pct = $&gm_error_pct"
echo "gm_error_nominal_pct = $&gm_error_nominal_pct"
echo "gm_error_q_pct = $&gm_error_q_pct"
echo "q_to_i_pct = $&q_to_i_pct"
set span_i_on = "$&idiff_neg"

* I pair again with the Q pair disabled, whose outputs must then be idle
alter venq dc = 0
op
let q_off_current = abs(i(vsenseqp))
if abs(i(vsenseqn)) > q_off_current
  let q_off_current = abs(i(vsenseqn))
end
let q_off_current_na = q_off_current * 1e9
set q_off_current_na = "$&q_off_current_na"
let idiff_off_neg = (i(vsensep) - i(vsensen)) / 2
set idiff_off_neg = "$&idiff_off_neg"
alter vinp dc = $half_pos
alter vinn dc = $half_neg
op
let idiff_off_pos = (i(vsensep) - i(vsensen)) / 2
let i_mode_shift_pct = 100 * (($idiff_pos - $span_i_on) / (idiff_off_pos - $idiff_off_neg) - 1)
echo "i_mode_shift_pct = $&i_mode_shift_pct"
echo "q_off_current_na = $q_off_current_na"
alter venq dc = $vdd_level
alter vinp dc = 0
alter vinn dc = 0

* ---------------------------------------------------------------------------
* Phase at 1 kHz, pins driven directly
* ---------------------------------------------------------------------------

ac lin 1 1k 1k
let idiff = (i(vsensep) - i(vsensen)) / 2
let phase_deg = -180 / pi * ph(idiff)
let gm_ac_error_pct = 100 * (mag(idiff) * $rdeg - 1)
let iqdiff = (i(vsenseqp) - i(vsenseqn)) / 2
let phase_q_deg = -180 / pi * ph(iqdiff)
echo "phase_deg = $&phase_deg"
echo "phase_q_deg = $&phase_q_deg"
echo "gm_ac_error_pct = $&gm_ac_error_pct"
alter vinp acmag = 0
alter vinn acmag = 0

* ---------------------------------------------------------------------------
* Boost loops, voltage then current injection on each side
* ---------------------------------------------------------------------------
* The other side's loop stays closed. A side with no unity-gain crossing
* gives no margin, so the worse-side figure is not printed.

set boost_worst = 1000
set boost_unity = 0
set boost_dc = 0
set boost_missing = 0
foreach side p n
  alter vprobe$side acmag = 1
  ac dec 20 10 10g
  let bv1 = v(drain$side)
  let bi1 = i(vprobe$side)
  set run_boost_v = $curplot
  alter vprobe$side acmag = 0
  alter iprobe$side acmag = 1
  ac dec 20 10 10g
  let bv2 = v(drain$side)
  let bi2 = i(vprobe$side)
  alter iprobe$side acmag = 0
  let bv1 = {$run_boost_v}.bv1
  let bi1 = {$run_boost_v}.bi1
  let boost_t = -1 / (1 - 1 / (2 * (bi1 * bv2 - bv1 * bi2) + bv1 + bi2))
  let boost_db = db(boost_t)
  let boost_phase = 180 / pi * cph(boost_t)
  * The lowest frequency's phase is placed in [-270, 90) deg and the margin
  * wrapped into (-180, 180], as in the loops bench.
  let boost_phase = boost_phase - 360 * floor((boost_phase[0] + 270) / 360)
  let boost_dc_db = boost_db[0]
  let boost_fu = -1
  meas ac boost_fu when boost_db=0 cross=last
  if boost_fu lt 0
    echo "boost_unity_missing_$side = 1"
    set boost_missing = 1
  else
    meas ac boost_pu find boost_phase at=$&boost_fu
    let boost_margin = 180 + boost_pu
    let boost_margin = boost_margin - 360 * ceil((boost_margin - 180) / 360)
    let boost_mhz = boost_fu / 1e6
    echo "boost_phase_margin_{$side}_deg = $&boost_margin"
    let previous = $boost_worst
    if boost_margin lt previous
      set boost_worst = "$&boost_margin"
      set boost_unity = "$&boost_mhz"
      set boost_dc = "$&boost_dc_db"
    end
  end
end
if $boost_missing = 0
  echo "boost_phase_margin_deg = $boost_worst"
  echo "boost_ugb_mhz = $boost_unity"
  echo "boost_loop_dc_db = $boost_dc"
end

* ---------------------------------------------------------------------------
* Output swing, VDD/2 +/- 0.3 V on the ladder return
* ---------------------------------------------------------------------------
* Output resistance is the local slope over the last 10 mV at each end. The
* low end is limited by the copy cascode, the high end by the DC source or
* its cascode.

let level = $mid_level - 0.29
set out_low_step = "$&level"
let level = $mid_level - 0.3
set out_low = "$&level"
let level = $mid_level + 0.29
set out_high_step = "$&level"
let level = $mid_level + 0.3
set out_high = "$&level"

alter vload dc = $out_low_step
op
set current_step = "$&i(vsensep)"
set voltage_step = "$&v(outp_i)"
alter vload dc = $out_low
op
let rout_low = (v(outp_i) - $voltage_step) / (i(vsensep) - $current_step)
let low_margin = v(copy_outp_i) - v(copy_cascode_p) - @m.xcopy_low.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let low_margin_q = v(copy_outqp_i) - v(copy_cascode_q_p) - @m.xcopy_low_q.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set rout_low = "$&rout_low"
set low_margin = "$&low_margin"
set low_margin_q = "$&low_margin_q"

alter vload dc = $out_high_step
op
set current_step = "$&i(vsensep)"
set voltage_step = "$&v(outp_i)"
alter vload dc = $out_high
op
let rout_high = (v(outp_i) - $voltage_step) / (i(vsensep) - $current_step)
let high_margin = v(copy_hold_cut) - v(copy_outp_i) - abs(@m.xcopy_high.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin = v(copy_vdda) - v(copy_hold) - abs(@m.xcopy_source.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if source_margin < high_margin
  let high_margin = source_margin
end
let high_margin_q = v(copy_hold_cut_q) - v(copy_outqp_i) - abs(@m.xcopy_high_q.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin_q = v(copy_vdda) - v(copy_hold_q) - abs(@m.xcopy_source_q.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if source_margin_q < high_margin_q
  let high_margin_q = source_margin_q
end
let rout_min_mohm = abs(rout_high) / 1e6
if abs($rout_low) < abs(rout_high)
  let rout_min_mohm = abs($rout_low) / 1e6
end
let out_low_margin_mv  = 1000 * $low_margin
let out_high_margin_mv = 1000 * high_margin
echo "rout_min_mohm = $&rout_min_mohm"
echo "out_low_margin_mv = $&out_low_margin_mv"
echo "out_high_margin_mv = $&out_high_margin_mv"
let out_low_margin_q_mv  = 1000 * $low_margin_q
let out_high_margin_q_mv = 1000 * high_margin_q
echo "out_low_margin_q_mv = $&out_low_margin_q_mv"
echo "out_high_margin_q_mv = $&out_high_margin_q_mv"
alter vload dc = $mid_level

* ---------------------------------------------------------------------------
* Power-down, wake-up and supply current
* ---------------------------------------------------------------------------
* The run starts from the power-down operating point with both enables low.
* bias_en rises at 1 us and bias_en_q at 21 us. Currents are averaged from
* the transient, and the wake-up is read on the I output before the Q pair
* is enabled.

tran 10n 41u
let supply = -i(vsupply)
meas tran pd_leak avg supply from = 0.2u to = 0.9u
meas tran supply_avg avg supply from = 16u to = 21u
meas tran supply_q_avg avg supply from = 36u to = 41u
meas tran final_current find i(vsensep) at = 21u
let pd_leak_na = pd_leak * 1e9
let supply_ua = supply_avg * 1e6
let supply_q_on_ua = supply_q_avg * 1e6
let current_error = abs(i(vsensep) - final_current)
meas tran settled when current_error = 0.1u cross = last from = 1u to = 21u
let wake_us = (settled - 1u) * 1e6
echo "pd_leak_na = $&pd_leak_na"
echo "supply_ua = $&supply_ua"
echo "supply_q_on_ua = $&supply_q_on_ua"
echo "wake_us = $&wake_us"
.endc
.end
