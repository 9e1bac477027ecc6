CRILA loops: TIA differential and common-mode loops, transconductor boost loop
* ---------------------------------------------------------------------------
* loops.sp   Loop margins by Tian's method
* ---------------------------------------------------------------------------
* The core's OTA output stage (drvp, drvn) and the node where Rf, the CMFB
* sense and the pad meet (outp, outn) are separate ports, joined in the
* macro. Here a probe sits between them on each side: a voltage source whose
* plus node is the driver side and a current source into the driver side. A loop takes a voltage run and a
* current run, driven in antiphase for the differential loop and in phase for
* the common-mode loop, with mode variables v = (v(drvp) -+ v(drvn)) / 2 and
* i = (i(vinjp) -+ i(vinjn)) / 2. The return ratio is Tian's
*     T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
* with run 1 the voltage run and run 2 the current run. The boost loop of the
* transconductor is opened the same way in a copy built from the block's own
* bias and half subcircuits, between the plus side's follower drain and the
* level-shift gate that senses it; the minus side keeps its loop closed.
* The bias block supplies both copies, and the reference is held high. The
* core is the extraction of its layout.

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------

vsupply  vdda    0 {vdd}
ven      bias_en 0 {vdd}
vcmen    cm_en   0 {vdd}
vphase   ref     0 {vdd}
vg2      g2      0 0
vg1      g1      0 0
vg0      g0      0 0
rg2      g2      gain2 10k
rg1      g1      gain1 10k
rg0      g0      gain0 10k

xbias    vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota crila_bias
* a second bias block feeds the boost-loop copy, whose spare output is loaded
* by a diode as in the OTA
xbiasl   vdda 0 bias_en vcml vcm_inl ibn_gml ibn_otal crila_bias
xotaload ibn_otal ibn_otal vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vcml  vcml   0 30f
cw_vcm_inl vcm_inl 0 50f
cw_vcm    vcm    0 30f
cw_vcm_in vcm_in 0 50f

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* The pins are held at AC ground by the coupling capacitors of the pin
* table and biased by the block's own 1 MOhm strings.

xgm      vdda 0 inp inn vcm_in ibn_gm bias_en inp_i inn_i drainp drainp drainn drainn
+ crila_transconductor
ccplp    inp 0 100n
ccpln    inn 0 100n
cw_inp_i inp_i 0 30f
cw_inn_i inn_i 0 30f

* ---------------------------------------------------------------------------
* Core with the loops opened at the OTA outputs
* ---------------------------------------------------------------------------

xcore    vdda 0 ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

* probes, driver side first
vinjp    drvp outp dc 0 ac 0
vinjn    drvn outn dc 0 ac 0
iinjp    0    drvp dc 0 ac 0
iinjn    0    drvn dc 0 ac 0

* pins
cpadp    outp 0 10p
cpadn    outn 0 10p
rfiltp   outp filtp 160k
rfiltn   outn filtn 160k
cfiltp   filtp 0 100n
cfiltn   filtn 0 100n

* Starting guesses for the operating point of each code: at ss, code 6, the
* solver otherwise fails every homotopy from the previous code's solution
* and falls back to a transient operating point that is not the circuit's.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(drvp)={vdd/2} v(drvn)={vdd/2}
+ v(xcore.tiap)={vdd/2} v(xcore.tian)={vdd/2} v(xcore.mixp)={vdd/2}
+ v(xcore.mixn)={vdd/2} v(xcore.dump)={vdd/2}

* The OTA's own nodes and the bias block's need guesses too, or some codes
* at ss fall back to a transient operating point latched low. The values are
* those of a converged operating point at ss, code 0; the extraction names
* the OTA's nodes x<instance>_<net>. They are plain numbers because ngspice
* stops on a braced value at a node that a netlist lacks.
.nodeset v(xcore.xota_vctrl)=0.71 v(xcore.xota_rcm1)=0.71 v(xcore.xota_vccm)=0.71
+ v(xcore.xota_nbias)=0.71 v(xcore.xota_stagep)=0.60 v(xcore.xota_stagen)=0.60
+ v(xcore.xota_zp)=0.60 v(xcore.xota_zn)=0.60 v(xcore.xota_foldp)=1.26
+ v(xcore.xota_foldn)=1.26 v(xcore.xota_tail)=0.29 v(xcore.xota_sinkp)=0.18
+ v(xcore.xota_sinkn)=0.18 v(xcore.xota_cma)=0.27 v(xcore.xota_cmb)=0.27
+ v(xcore.xota_tailcm)=0.19 v(xcore.xota_dcm)=0.65 v(xcore.xota_vcms)=0.81
+ v(xcore.xota_vbn2)=0.63 v(xcore.xota_vbp2)=0.74 v(xcore.xota_vbpc)=0.40
+ v(xcore.xota_vbnc)=0.83
.nodeset v(xbias.vbn)=0.55 v(xbias.vbp)=0.84 v(xbiasl.vbn)=0.55 v(xbiasl.vbp)=0.84

* ---------------------------------------------------------------------------
* Transconductor boost loop
* ---------------------------------------------------------------------------
* Pins biased from the second bias block's vcm_in; each output loaded by a
* 16 kOhm string in place of the ladder.

xlbias  vdda 0 ibn_gml bias_en vbnl en_bl vcpl crila_transconductor_bias
xlplus  vdda 0 pinl_p vcm_inl sourcel_p drainl_p sensel_p ibn_gml vbnl vcpl en_bl outl_p
+ crila_transconductor_half
xlminus vdda 0 pinl_n vcm_inl sourcel_n drainl_n drainl_n ibn_gml vbnl vcpl en_bl outl_n
+ crila_transconductor_half
xlrdeg  sourcel_p sourcel_n 0 sky130_fd_pr__res_high_po w=1.41 l=7.47
xlloadp outl_p vcm_inl 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xlloadn outl_n vcm_inl 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
* The pins are held at AC ground by the pin table's coupling capacitors, and
* the loads return to an AC ground as the ladder does into the TIA's virtual
* ground; without it, signal current into the bias block's vcm_in would move
* the pins and close a second loop that the macro does not have.
ccplpl  pinl_p  0 100n
ccplnl  pinl_n  0 100n
cretl   vcm_inl 0 100n
cw_vbnl vbnl 0 20f
cw_en_bl en_bl 0 10f
cw_vcpl vcpl 0 20f

vprobe  drainl_p sensel_p dc 0 ac 0
iprobe  0        drainl_p dc 0 ac 0

* At -40 C the bias block's keeper strings carry far less than a pA, so their
* nodes conduct less than the default gmin, and gmin stepping then failed at
* ss and fell back to a transient operating point latched low.
.option gmin=1e-15

.control
set num_threads=1
save drvp drvn i(vinjp) i(vinjn) drainl_p i(vprobe) vdda
op
let supply = v(vdda)
set supply = "$&supply"
set dm_worst = 1000
set cm_worst = 1000
set dm_unity = 0
set cm_unity = 0

* ---------------------------------------------------------------------------
* Boost loop, once
* ---------------------------------------------------------------------------
alter vprobe ac = 1
ac dec 20 10 10g
let bv1 = v(drainl_p)
let bi1 = i(vprobe)
set run_boost_v = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 10g
let bv2 = v(drainl_p)
let bi2 = i(vprobe)
let bv1 = {$run_boost_v}.bv1
let bi1 = {$run_boost_v}.bi1
let boost_t = -1 / (1 - 1 / (2 * (bi1 * bv2 - bv1 * bi2) + bv1 + bi2))
let boost_db = db(boost_t)
let boost_phase = 180 / pi * cph(boost_t)
* The lowest frequency's phase is placed in [-270, 90) deg, since a loop with
* two integrators starts at -180 deg and may land on either side of it. The
* margin is then wrapped into (-180, 180].
let boost_phase = boost_phase - 360 * floor((boost_phase[0] + 270) / 360)
let boost_dc_db = boost_db[0]
let boost_fu = -1
meas ac boost_fu when boost_db=0 cross=last
alter iprobe ac = 0
if boost_fu lt 0
  echo "boost_unity_missing = 1"
else
  meas ac boost_pu find boost_phase at=$&boost_fu
  let boost_margin = 180 + boost_pu
  let boost_margin = boost_margin - 360 * ceil((boost_margin - 180) / 360)
  let boost_mhz = boost_fu / 1e6
  echo "boost_phase_margin_deg = $&boost_margin"
  echo "boost_unity_mhz = $&boost_mhz"
  echo "boost_dc_loop_gain_db = $&boost_dc_db"
end

* ---------------------------------------------------------------------------
* TIA loops at each code
* ---------------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor(($code - 4 * bit2) / 2)
  let bit0 = $code - 4 * bit2 - 2 * bit1
  let level = bit2 * $supply
  alter vg2 dc = $&level
  let level = bit1 * $supply
  alter vg1 dc = $&level
  let level = bit0 * $supply
  alter vg0 dc = $&level

  * differential voltage and current runs
  alter vinjp ac = 1
  alter vinjn ac = -1
  ac dec 20 100 200meg
  let dm_v1 = (v(drvp) - v(drvn)) / 2
  let dm_i1 = (i(vinjp) - i(vinjn)) / 2
  set run_dm_v = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 1
  alter iinjn ac = -1
  ac dec 20 100 200meg
  let dm_v2 = (v(drvp) - v(drvn)) / 2
  let dm_i2 = (i(vinjp) - i(vinjn)) / 2
  set run_dm_i = $curplot

  * common-mode voltage and current runs
  alter iinjp ac = 0
  alter iinjn ac = 0
  alter vinjp ac = 1
  alter vinjn ac = 1
  ac dec 20 100 200meg
  let cm_v1 = (v(drvp) + v(drvn)) / 2
  let cm_i1 = (i(vinjp) + i(vinjn)) / 2
  set run_cm_v = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 1
  alter iinjn ac = 1
  ac dec 20 100 200meg
  let cm_v2 = (v(drvp) + v(drvn)) / 2
  let cm_i2 = (i(vinjp) + i(vinjn)) / 2
  alter iinjp ac = 0
  alter iinjn ac = 0

  * return ratios and margins
  let dm_v1 = {$run_dm_v}.dm_v1
  let dm_i1 = {$run_dm_v}.dm_i1
  let dm_v2 = {$run_dm_i}.dm_v2
  let dm_i2 = {$run_dm_i}.dm_i2
  let cm_v1 = {$run_cm_v}.cm_v1
  let cm_i1 = {$run_cm_v}.cm_i1
  let dm_t = -1 / (1 - 1 / (2 * (dm_i1 * dm_v2 - dm_v1 * dm_i2) + dm_v1 + dm_i2))
  let cm_t = -1 / (1 - 1 / (2 * (cm_i1 * cm_v2 - cm_v1 * cm_i2) + cm_v1 + cm_i2))
  let dm_db = db(dm_t)
  let cm_db = db(cm_t)
  let dm_phase = 180 / pi * cph(dm_t)
  let cm_phase = 180 / pi * cph(cm_t)
  let dm_phase = dm_phase - 360 * floor((dm_phase[0] + 270) / 360)
  let cm_phase = cm_phase - 360 * floor((cm_phase[0] + 270) / 360)

  * code 7 loop gains for the datasheet's plot
  if $code = 7
    wrdata loops_code7.dat dm_db dm_phase cm_db cm_phase
  end
  let dm_dc_db = dm_db[0]
  let cm_dc_db = cm_db[0]
  let dm_fu = -1
  let cm_fu = -1
  meas ac dm_fu when dm_db=0 cross=last
  meas ac cm_fu when cm_db=0 cross=last
  if dm_fu lt 0
    echo "dm_unity_missing_code$code = 1"
    set dm_worst = -1000
  else
    meas ac dm_pu find dm_phase at=$&dm_fu
    let dm_margin = 180 + dm_pu
    let dm_margin = dm_margin - 360 * ceil((dm_margin - 180) / 360)
    let dm_khz = dm_fu / 1e3
    echo "dm_phase_margin_code{$code}_deg = $&dm_margin"
    echo "dm_unity_code{$code}_khz = $&dm_khz"
    echo "dm_dc_loop_gain_code{$code}_db = $&dm_dc_db"
    let previous = $dm_worst
    if dm_margin lt previous
      set dm_worst = "$&dm_margin"
      set dm_unity = "$&dm_khz"
    end
  end
  if cm_fu lt 0
    echo "cm_unity_missing_code$code = 1"
    set cm_worst = -1000
  else
    meas ac cm_pu find cm_phase at=$&cm_fu
    let cm_margin = 180 + cm_pu
    let cm_margin = cm_margin - 360 * ceil((cm_margin - 180) / 360)
    let cm_khz = cm_fu / 1e3
    echo "cm_phase_margin_code{$code}_deg = $&cm_margin"
    echo "cm_unity_code{$code}_khz = $&cm_khz"
    echo "cm_dc_loop_gain_code{$code}_db = $&cm_dc_db"
    let previous = $cm_worst
    if cm_margin lt previous
      set cm_worst = "$&cm_margin"
      set cm_unity = "$&cm_khz"
    end
  end
end

echo "dm_phase_margin_deg = $dm_worst"
echo "cm_phase_margin_deg = $cm_worst"
echo "dm_unity_khz = $dm_unity"
echo "cm_unity_khz = $cm_unity"
.endc
.end
