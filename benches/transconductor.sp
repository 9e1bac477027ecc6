CRILA transconductor: gm, phase, residual, headroom, boost loop, power
* ---------------------------------------------------------------------------
* transconductor.sp   Transconductor gm, phase, headroom and boost loop
* ---------------------------------------------------------------------------
* Each output is loaded by a 16 kOhm res_high_po to a VDD/2 source, which
* stands in for the M-2M ladder input. The boost loop is broken in a second
* copy built from the block's own bias and half subcircuits, with a Tian
* probe between the follower drain and the level-shift gate of the plus side.

.param ibn = 5u

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

vsupply vdda    0    {vdd}
vmid    vmid    0    {vdd/2}
vload   vreturn 0    {vdd/2}
vinp    inp     vmid dc 0 ac 0.5
vinn    inn     vmid dc 0 ac 0.5 180
iref    ibn_gm  0    dc {ibn} pwl(0 0 1u 0 1.02u {ibn})
ven     bias_en 0    dc {vdd} pwl(0 0 1u 0 1.02u {vdd})

xdut vdda 0 inp inn vmid ibn_gm bias_en outp_i outn_i drainp drainp drainn drainn
+ crila_transconductor

* ladder stand-in
vsensep outp_i  loadp 0
vsensen outn_i  loadn 0
xloadp  loadp vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadn  loadn vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8

* ---------------------------------------------------------------------------
* Boost loop
* ---------------------------------------------------------------------------
* Pins are held at VDD/2. The minus side keeps its loop closed.

vsupplyl vddl 0 {vdd}
irefl    ibnl 0 {ibn}

xlbias  vddl 0 ibnl vddl vbnl en_bl vcpl crila_transconductor_bias
xlplus  vddl 0 vmid vmid sourcel_p drainl_p sensel_p ibnl vbnl vcpl en_bl outl_p
+ crila_transconductor_half
xlminus vddl 0 vmid vmid sourcel_n drainl_n drainl_n ibnl vbnl vcpl en_bl outl_n
+ crila_transconductor_half
xlrdeg  sourcel_p sourcel_n 0 sky130_fd_pr__res_high_po w=1.41 l=7.47
xlloadp outl_p vmid 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xlloadn outl_n vmid 0 sky130_fd_pr__res_high_po w=1.41 l=69.8

* Tian probe, driver side first
vprobe drainl_p sensel_p dc 0 ac 1
iprobe 0        drainl_p dc 0 ac 0

.control
set num_threads=1
save vdda vmid ibn_gm outp_i outn_i drainl_p
+ xdut.source_p xdut.source_n drainp
+ i(vsupply) i(vsensep) i(vsensen) i(vprobe)
+ @r.xdut.xrdeg.rbody[i]
+ @m.xdut.xplus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xplus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xminus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xminus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xplus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xplus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xminus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xminus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xplus.xm1ca.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xplus.xm1ca.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xplus.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds]
+ @m.xdut.xplus.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xplus.xm6a.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xplus.xm6a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xplus.xmdca.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xplus.xmdca.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* ---------------------------------------------------------------------------
* Operating point and headroom
* ---------------------------------------------------------------------------
* Margins are Vds - Vdsat from the device operating points, taken for the
* PMOS source into the follower drain and for M1 on both sides.

op
let cm_residual_signed_ua = (i(vsensep) + i(vsensen)) / 2 * 1e6
let cm_residual_ua = abs(cm_residual_signed_ua)
let offset_ua      = (i(vsensep) - i(vsensen)) / 2 * 1e6
let pmos_p = abs(@m.xdut.xplus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xplus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pmos_n = abs(@m.xdut.xminus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminus.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1_p = @m.xdut.xplus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xplus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1_n = @m.xdut.xminus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xminus.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pmos_margin_mv = 1000 * pmos_p
if pmos_n < pmos_p
  let pmos_margin_mv = 1000 * pmos_n
end
let m1_margin_mv = 1000 * m1_p
if m1_n < m1_p
  let m1_margin_mv = 1000 * m1_n
end
let cascode_margin_mv = 1000 * (@m.xdut.xplus.xm1ca.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xplus.xm1ca.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let drain_v  = v(drainp)
let source_v = v(xdut.source_p)
let ibn_gm_v = v(ibn_gm)
echo "cm_residual_ua = $&cm_residual_ua"
echo "cm_residual_signed_ua = $&cm_residual_signed_ua"
echo "offset_ua = $&offset_ua"
echo "pmos_margin_mv = $&pmos_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "drain_v = $&drain_v"
echo "source_v = $&source_v"
echo "ibn_gm_v = $&ibn_gm_v"
let mid_level = v(vmid)
set mid_level = "$&mid_level"
let idiff = (i(vsensep) - i(vsensen)) / 2
set idiff_zero = "$&idiff"

* ---------------------------------------------------------------------------
* gm at +/- 2.46 mV
* ---------------------------------------------------------------------------
* Rdeg is read in the circuit from its body current and the source voltages,
* so a mismatch sample is judged against its own resistor.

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
let sources = v(xdut.source_p) - v(xdut.source_n)
set sources_pos = "$&sources"
let rdeg_current = @r.xdut.xrdeg.rbody[i]
set rdeg_current_pos = "$&rdeg_current"

alter vinp dc = $half_neg
alter vinn dc = $half_pos
op
let idiff_neg = (i(vsensep) - i(vsensen)) / 2
let sources_neg = v(xdut.source_p) - v(xdut.source_n)
let rdeg_ohm = ($sources_pos - sources_neg) / ($rdeg_current_pos - @r.xdut.xrdeg.rbody[i])
set rdeg = "$&rdeg_ohm"
let error_pos = 100 * (($idiff_pos - $idiff_zero) * rdeg_ohm / $vin - 1)
let error_neg = 100 * (($idiff_zero - idiff_neg) * rdeg_ohm / $vin - 1)
let gm_error_pct = error_pos
if abs(error_neg) > abs(error_pos)
  let gm_error_pct = error_neg
end
let gm_error_nominal_pct = 100 * (($idiff_pos - idiff_neg) * 2000 / (2 * $vin) - 1)
echo "rdeg_ohm = $&rdeg_ohm"
echo "gm_error_pct = $&gm_error_pct"
echo "gm_error_nominal_pct = $&gm_error_nominal_pct"
alter vinp dc = 0
alter vinn dc = 0

* ---------------------------------------------------------------------------
* Phase at 1 kHz, pins driven directly
* ---------------------------------------------------------------------------

ac lin 1 1k 1k
let idiff = (i(vsensep) - i(vsensen)) / 2
let phase_deg = -180 / pi * ph(idiff)
let gm_ac_error_pct = 100 * (mag(idiff) * $rdeg - 1)
echo "phase_deg = $&phase_deg"
echo "gm_ac_error_pct = $&gm_ac_error_pct"

* ---------------------------------------------------------------------------
* Boost loop, voltage then current injection
* ---------------------------------------------------------------------------

ac dec 20 10 10g
let vx1 = v(drainl_p)
let iv1 = i(vprobe)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
let vx2 = v(drainl_p)
let iv2 = i(vprobe)
let vx1 = {$voltage_plot}.vx1
let iv1 = {$voltage_plot}.iv1
let loop = -1 / (1 - 1 / (2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let boost_loop_dc_db = loop_db[0]
meas ac boost_ugb_hz when loop_db = 0 fall = 1
meas ac boost_phase find loop_phase at = boost_ugb_hz
let boost_phase_margin_deg = 180 + boost_phase
echo "boost_loop_dc_db = $&boost_loop_dc_db"
echo "boost_ugb_hz = $&boost_ugb_hz"
echo "boost_phase_margin_deg = $&boost_phase_margin_deg"
alter vprobe acmag = 1
alter iprobe acmag = 0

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
let low_margin = @m.xdut.xplus.xm5a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xplus.xm5a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set rout_low = "$&rout_low"
set low_margin = "$&low_margin"

alter vload dc = $out_high_step
op
set current_step = "$&i(vsensep)"
set voltage_step = "$&v(outp_i)"
alter vload dc = $out_high
op
let rout_high = (v(outp_i) - $voltage_step) / (i(vsensep) - $current_step)
let high_margin = abs(@m.xdut.xplus.xm6a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xplus.xm6a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_margin = abs(@m.xdut.xplus.xmdca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xplus.xmdca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if source_margin < high_margin
  let high_margin = source_margin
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
alter vload dc = $mid_level

* ---------------------------------------------------------------------------
* Power-down, wake-up and supply current
* ---------------------------------------------------------------------------
* The run starts from the power-down operating point, and bias_en and the
* bench bias current rise at 1 us. Currents are averaged from the transient.

tran 10n 21u
let supply = -i(vsupply)
meas tran pd_leak avg supply from = 0.2u to = 0.9u
meas tran supply_avg avg supply from = 16u to = 21u
let pd_leak_na = pd_leak * 1e9
let supply_ua = supply_avg * 1e6
let final_current = i(vsensep)[length(i(vsensep)) - 1]
let current_error = abs(i(vsensep) - final_current)
meas tran settled when current_error = 0.1u cross = last
let wake_us = (settled - 1u) * 1e6
echo "pd_leak_na = $&pd_leak_na"
echo "supply_ua = $&supply_ua"
echo "wake_us = $&wake_us"
.endc
.end
