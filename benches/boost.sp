CRILA boost: gm-boost loop margin of the drawn transconductor
* ---------------------------------------------------------------------------
* boost.sp   Boost loops of the extracted transconductor, Tian's method
* ---------------------------------------------------------------------------
* The bias block supplies ibn_gm and vcm_in. The pins sit on their 1 MOhm
* bias and reach a 10 kOhm source through the 100 nF coupling capacitors,
* and each output goes into a 16 kOhm res_high_po to a VDD/2 source, the
* ladder's input resistance into the TIA's virtual ground. A probe pair
* sits between each follower drain and the level-shift gate that senses it:
* a voltage source whose plus node is the driver side and a current source
* into the driver side, both at zero DC. The return ratio is
*     T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
* with run 1 the voltage run and run 2 the current run, and the other
* side's loop stays closed. Both loops are read with the Q pair disabled
* and enabled, whose copies load the boost loop's second pole in either
* state, and the figure is the worse of the four.

.include blocks/crila_bias.sp
.include loads/crila_bias.sp

* ---------------------------------------------------------------------------
* Supply, enable and bias
* ---------------------------------------------------------------------------

vsupply vdda    0 {vdd}
ven     bias_en 0 {vdd}
venq    bias_en_q 0 0
vload   vreturn 0 {vdd/2}

xbias   vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota 0 vdda crila_bias
xotadia ibn_ota ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ the OTA's input diodes
xotadib ibn_ota ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xbiasloads 0 vdda xbias.bias_en_b xbias.bias_on xbias.vbn xbias.vbp xbias.nr xbias.st
+ xbias.st_a xbias.vcm_top xbias.vcm_a xbias.vcm_b xbias.vcm_bot xbias.vin_top xbias.vin_bot
+ xbias.keep_mid xbias.keep_up xbias.keep_down xbias.keep_ref xbias.keep_top xbias.keep_bottom
+ crila_bias_loads
cw_vcm    vcm    0 30f
cw_vcm_in vcm_in 0 50f
cw_ibn_gm ibn_gm 0 30f

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------

rsourcep sourcep 0       10k
rsourcen sourcen 0       10k
ccplp    sourcep inp     100n
ccpln    sourcen inn     100n

xdut vdda 0 inp inn vcm_in ibn_gm bias_en outp_i outn_i drainp sensep drainn sensen
+ bias_en_q outqp_i outqn_i crila_transconductor

vprobep drainp sensep dc 0 ac 0
iprobep 0      drainp dc 0 ac 0
vproben drainn sensen dc 0 ac 0
iproben 0      drainn dc 0 ac 0

* ladder stand-in
xloadp outp_i vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadn outn_i vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadqp outqp_i vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadqn outqn_i vreturn 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
cw_outp_i  outp_i  0 30f
cw_outn_i  outn_i  0 30f
cw_outqp_i outqp_i 0 30f
cw_outqn_i outqn_i 0 30f

.control
set num_threads=1
save drainp drainn i(vprobep) i(vproben) vdda
op
let vdd_level = v(vdda)
set vdd_level = "$&vdd_level"

* ---------------------------------------------------------------------------
* Voltage then current injection on each side, in each Q state
* ---------------------------------------------------------------------------
* The lowest frequency's phase is placed in [-270, 90) deg and the margin
* wrapped into (-180, 180]. A side whose loop gain never crosses unity
* gives no margin, and then neither its mode's nor the overall figure is
* printed.

set worst = 1000
set missing = 0
set q_level = 0
foreach mode q_off q_on
  alter venq dc = $q_level
  set q_level = $vdd_level
  set mode_worst = 1000
  set mode_missing = 0
  foreach side p n
    alter vprobe$side acmag = 1
    ac dec 20 10 10g
    let bv1 = v(drain$side)
    let bi1 = i(vprobe$side)
    set run_voltage = $curplot
    alter vprobe$side acmag = 0
    alter iprobe$side acmag = 1
    ac dec 20 10 10g
    let bv2 = v(drain$side)
    let bi2 = i(vprobe$side)
    alter iprobe$side acmag = 0
    let bv1 = {$run_voltage}.bv1
    let bi1 = {$run_voltage}.bi1
    let loop = -1 / (1 - 1 / (2 * (bi1 * bv2 - bv1 * bi2) + bv1 + bi2))
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    let loop_phase = loop_phase - 360 * floor((loop_phase[0] + 270) / 360)
    let dc_db = loop_db[0]
    let unity = -1
    meas ac unity when loop_db=0 cross=last
    if unity lt 0
      echo "unity_missing_{$mode}_$side = 1"
      set mode_missing = 1
    else
      meas ac phase_at_unity find loop_phase at=$&unity
      let margin = 180 + phase_at_unity
      let margin = margin - 360 * ceil((margin - 180) / 360)
      let unity_mhz = unity / 1e6
      echo "phase_margin_{$mode}_{$side}_deg = $&margin"
      echo "unity_{$mode}_{$side}_mhz = $&unity_mhz"
      echo "dc_loop_gain_{$mode}_{$side}_db = $&dc_db"
      let previous = $mode_worst
      if margin lt previous
        set mode_worst = "$&margin"
      end
    end
  end
  if $mode_missing = 0
    echo "phase_margin_{$mode}_deg = $mode_worst"
    let previous = $worst
    let candidate = $mode_worst
    if candidate lt previous
      set worst = "$mode_worst"
    end
  else
    set missing = 1
  end
end
if $missing = 0
  echo "phase_margin_deg = $worst"
end
.endc
.end
