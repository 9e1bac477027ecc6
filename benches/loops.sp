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
* with run 1 the voltage run and run 2 the current run. Each boost loop of
* the transconductor is opened the same way between its follower drain and
* the level-shift gate that senses it (drainp and sensep, drainn and
* sensen), which are separate ports of the block. The reference is held high.
* The core is the extraction of its layout. A second core loads the Q output
* pair as in the macro. Code 1 runs with the Q pair and the Q core enabled,
* so the boost loops are opened at code 0 with dual low and again at code 1
* with dual high.

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------

vsupply  vdda    0 {vdd}
ven      bias_en 0 {vdd}
vcmen    cm_en   0 {vdd}
vqen     bias_en_q 0 0
vphase   ref     0 {vdd}
vg2      g2      0 0
vg1      g1      0 0
vg0      g0      0 0
rg2      g2      gain2 10k
rg1      g1      gain1 10k
rg0      g0      gain0 10k

xbias    vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q crila_bias
cw_vcm    vcm    0 30f
cw_vcm_in vcm_in 0 50f

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* The pins are held at AC ground by the coupling capacitors of the pin
* table and biased by the block's own 1 MOhm strings.

xgm      vdda 0 inp inn vcm_in ibn_gm bias_en inp_i inn_i drainp sensep drainn sensen
+ bias_en_q inqp_i inqn_i crila_transconductor
ccplp    inp 0 100n
ccpln    inn 0 100n
cw_inp_i inp_i 0 30f
cw_inn_i inn_i 0 30f
cw_inqp_i inqp_i 0 30f
cw_inqn_i inqn_i 0 30f

* boost-loop probes, driver side first
vprobep  drainp sensep dc 0 ac 0
iprobep  0      drainp dc 0 ac 0
vproben  drainn sensen dc 0 ac 0
iproben  0      drainn dc 0 ac 0

* ---------------------------------------------------------------------------
* Core with the loops opened at the OTA outputs
* ---------------------------------------------------------------------------

xcore    vdda 0 ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

* quadrature core, code 0, its loops closed
xcoreq   vdda 0 ref inqp_i inqn_i outqp outqn outqp outqn 0 0 0
+ vcm vcm_in ibn_ota_q bias_en_q bias_en_q crila_core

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
cpadqp   outqp 0 10p
cpadqn   outqn 0 10p
rfiltqp  outqp filtqp 160k
rfiltqn  outqn filtqn 160k
cfiltqp  filtqp 0 100n
cfiltqn  filtqn 0 100n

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
.nodeset v(xbias.vbn)=0.55 v(xbias.vbp)=0.84

* At -40 C the bias block's keeper strings carry far less than a pA, so their
* nodes conduct less than the default gmin, and gmin stepping then failed at
* ss and fell back to a transient operating point latched low.
.option gmin=1e-15
.csparam supply_level = {vdd}

* Operating-point readback. Each ac analysis solves its own operating point,
* which at -40 C may fall back to a transient one that leaves the pins on
* their 100 nF far from vcm_in. These sources are products with a node at
* 0 V DC and 1 V AC, so their small-signal output in every ac plot is the
* operating point's pin and common-mode error.
vreadback readback 0 dc 0 ac 1
bop_pinp  op_pinp  0 v = (v(inp) - v(vcm_in)) * v(readback)
bop_pinn  op_pinn  0 v = (v(inn) - v(vcm_in)) * v(readback)
bop_cm    op_cm    0 v = ((v(outp) + v(outn)) / 2 - v(vcm)) * v(readback)

.control
set num_threads=1
save drvp drvn i(vinjp) i(vinjn) drainp drainn i(vprobep) i(vproben)
+ op_pinp op_pinn op_cm
set supply = "$&supply_level"

* These two are made before the first analysis, in the constants plot, so
* every ac plot after it sees and updates them; made later, each would stay
* in the plot that was current then.
let op_error = 0
let op_worst = 0

* Solver settings, tried in turn at each code until every ac analysis of
* that code runs on an operating point that passes the readback. Which one
* converges at -40 C changes with the code and the corner, with no pattern.
* A shunt, once set, stays for the codes after it, since ngspice cannot take
* it away.
set solver_gmin  = ( 1e-15 1e-12 1e-13 1e-14 1e-12 1e-15 )
set solver_shunt = ( no    no    no    no    1e12  1e12  )
set dm_worst = 1000
set cm_worst = 1000
set dm_unity = 0
set cm_unity = 0
set boost_worst = 1000
set boost_unity = 0
set boost_dc_worst = 0

* ---------------------------------------------------------------------------
* Boost loops at code 0, TIA loops at each code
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
  if $code = 1
    alter vqen dc = $supply
  else
    alter vqen dc = 0
  end

  * ac runs, repeated under the next setting while any operating point is off
  set solved = 0
  foreach trial 1 2 3 4 5 6
    if $solved = 0
      set gmin_now = $solver_gmin[$trial]
      set shunt_now = $solver_shunt[$trial]
      option gmin=$gmin_now
      if $shunt_now ne no
        option rshunt=$shunt_now
      end
      let op_worst = 0

      * boost loops, voltage and current runs of each side, at codes 0 and 1
      if $code < 2
        alter vprobep ac = 1
        ac dec 20 10 10g
        set run_boost_p_v = $curplot
        let bv1 = v(drainp)
        let bi1 = i(vprobep)
        let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
        let op_worst = max(op_worst, op_error)
        alter vprobep ac = 0
        alter iprobep ac = 1
        ac dec 20 10 10g
        set run_boost_p_i = $curplot
        let bv2 = v(drainp)
        let bi2 = i(vprobep)
        let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
        let op_worst = max(op_worst, op_error)
        alter iprobep ac = 0
        alter vproben ac = 1
        ac dec 20 10 10g
        set run_boost_n_v = $curplot
        let bv1 = v(drainn)
        let bi1 = i(vproben)
        let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
        let op_worst = max(op_worst, op_error)
        alter vproben ac = 0
        alter iproben ac = 1
        ac dec 20 10 10g
        set run_boost_n_i = $curplot
        let bv2 = v(drainn)
        let bi2 = i(vproben)
        let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
        let op_worst = max(op_worst, op_error)
        alter iproben ac = 0
      end

      * differential voltage and current runs
      alter vinjp ac = 1
      alter vinjn ac = -1
      ac dec 20 100 200meg
      set run_dm_v = $curplot
      let dm_v1 = (v(drvp) - v(drvn)) / 2
      let dm_i1 = (i(vinjp) - i(vinjn)) / 2
      let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
      let op_worst = max(op_worst, op_error)
      alter vinjp ac = 0
      alter vinjn ac = 0
      alter iinjp ac = 1
      alter iinjn ac = -1
      ac dec 20 100 200meg
      set run_dm_i = $curplot
      let dm_v2 = (v(drvp) - v(drvn)) / 2
      let dm_i2 = (i(vinjp) - i(vinjn)) / 2
      let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
      let op_worst = max(op_worst, op_error)

      * common-mode voltage and current runs
      alter iinjp ac = 0
      alter iinjn ac = 0
      alter vinjp ac = 1
      alter vinjn ac = 1
      ac dec 20 100 200meg
      set run_cm_v = $curplot
      let cm_v1 = (v(drvp) + v(drvn)) / 2
      let cm_i1 = (i(vinjp) + i(vinjn)) / 2
      let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
      let op_worst = max(op_worst, op_error)
      alter vinjp ac = 0
      alter vinjn ac = 0
      alter iinjp ac = 1
      alter iinjn ac = 1
      ac dec 20 100 200meg
      set run_cm_i = $curplot
      let cm_v2 = (v(drvp) + v(drvn)) / 2
      let cm_i2 = (i(vinjp) + i(vinjn)) / 2
      let op_error = max(max(abs(real(op_pinp[0])), abs(real(op_pinn[0]))), abs(real(op_cm[0])))
      let op_worst = max(op_worst, op_error)
      alter iinjp ac = 0
      alter iinjn ac = 0

      if op_worst < 0.02
        set solved = 1
        echo "solver setting $trial at code $code"
      end
    end
  end
  if $solved = 0
    let op_worst_mv = 1000 * op_worst
    echo "error: no operating point at code $code: pins or output common mode $&op_worst_mv mV off"
    quit 1
  end

  * boost margins of each side, named with _dual at code 1
  if $code < 2
    foreach index 1 2
      if $index = 1
        set side = p
        if $code = 1
          set side = p_dual
        end
        set run_v = $run_boost_p_v
        set run_i = $run_boost_p_i
      else
        set side = n
        if $code = 1
          set side = n_dual
        end
        set run_v = $run_boost_n_v
        set run_i = $run_boost_n_i
      end
      setplot $run_i
      let bv1 = {$run_v}.bv1
      let bi1 = {$run_v}.bi1
      let bv2 = {$run_i}.bv2
      let bi2 = {$run_i}.bi2
      let boost_t = -1 / (1 - 1 / (2 * (bi1 * bv2 - bv1 * bi2) + bv1 + bi2))
      let boost_db = db(boost_t)
      let boost_phase = 180 / pi * cph(boost_t)
      * The lowest frequency's phase is placed in [-270, 90) deg, since a loop
      * with two integrators starts at -180 deg and may land on either side
      * of it. The margin is then wrapped into (-180, 180].
      let boost_phase = boost_phase - 360 * floor((boost_phase[0] + 270) / 360)
      let boost_dc_db = boost_db[0]
      let boost_fu = -1
      meas ac boost_fu when boost_db=0 cross=last
      if boost_fu lt 0
        echo "boost_unity_missing_$side = 1"
        set boost_worst = -1000
      else
        meas ac boost_pu find boost_phase at=$&boost_fu
        let boost_margin = 180 + boost_pu
        let boost_margin = boost_margin - 360 * ceil((boost_margin - 180) / 360)
        let boost_mhz = boost_fu / 1e6
        echo "boost_phase_margin_{$side}_deg = $&boost_margin"
        echo "boost_unity_{$side}_mhz = $&boost_mhz"
        echo "boost_dc_loop_gain_{$side}_db = $&boost_dc_db"
        let previous = $boost_worst
        if boost_margin lt previous
          set boost_worst = "$&boost_margin"
          set boost_unity = "$&boost_mhz"
          set boost_dc_worst = "$&boost_dc_db"
        end
      end
    end
  end

  * return ratios and margins, measured on the TIA runs' frequencies
  setplot $run_cm_i
  let dm_v1 = {$run_dm_v}.dm_v1
  let dm_i1 = {$run_dm_v}.dm_i1
  let dm_v2 = {$run_dm_i}.dm_v2
  let dm_i2 = {$run_dm_i}.dm_i2
  let cm_v1 = {$run_cm_v}.cm_v1
  let cm_i1 = {$run_cm_v}.cm_i1
  let cm_v2 = {$run_cm_i}.cm_v2
  let cm_i2 = {$run_cm_i}.cm_i2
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

* A side with no unity crossing prints no boost figure, so its row fails.
if $boost_worst > -1000
  echo "boost_phase_margin_deg = $boost_worst"
  echo "boost_unity_mhz = $boost_unity"
  echo "boost_dc_loop_gain_db = $boost_dc_worst"
end
echo "dm_phase_margin_deg = $dm_worst"
echo "cm_phase_margin_deg = $cm_worst"
echo "dm_unity_khz = $dm_unity"
echo "cm_unity_khz = $cm_unity"
.endc
.end
