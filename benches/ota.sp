CRILA OTA: gain, offset, supply, common mode, wake-up and power-down
* ---------------------------------------------------------------------------
* ota.sp   Block figures of the TIA's fully differential OTA
* ---------------------------------------------------------------------------
* Each copy of the OTA has its own supply, so the figures do not mix, and its
* own bias block, whose ibn_ota, vcm and vcm_in it takes as the macro does.
* The bias blocks share one supply of their own and are simulated from their
* extraction, as in every macro bench, so they take no schematic loads here.
* The ladders are stood in by their out-to-dump resistance at codes 1 and 7.

.include blocks/crila_core.sp
.include blocks/crila_bias.sp
.include blocks/crila_transconductor.sp

* ---------------------------------------------------------------------------
* Shared references
* ---------------------------------------------------------------------------

vsup_bias vdd_bias 0 {vdd}
vhigh     on       0 {vdd}
vlow      off      0 0
ven       wake     0 pwl(0 0 1u 0 1.02u {vdd})
vcmen     release  0 pwl(0 0 7u 0 7.02u {vdd})

* ---------------------------------------------------------------------------
* Open loop, for gain, unity and offset
* ---------------------------------------------------------------------------

vsup_open  vdd_open 0 {vdd}
xbias_open vdd_bias 0 on vcm_open vcm_in_open ibn_gm_open ibn_bias_open 0 vdd_bias crila_bias
xgmb_open  vdd_bias 0 ibn_gm_open on vbn_open en_b_open vcp_open crila_transconductor_bias
vmeter_open ibn_open ibn_bias_open 0
xopen vdd_open 0 inp_open inn_open outp_open outn_open outp_open outn_open
+ vcm_open ibn_open on on crila_ota

* Differential servo: the inputs follow the filtered differential output,
* so DC is closed at unity and the AC source sees the open loop.
efold    fold      0 outn_open outp_open 1
rslow    fold      fold_lp 1g
cslow    fold_lp   0 1
einp     inp_open  sigp fold_lp 0 0.5
einn     inn_open  sign fold_lp 0 -0.5
vsigp    sigp      vcm_open dc 0 ac 0.5
vsign    sign      vcm_open dc 0 ac -0.5

* loads: pins and the DC path of Rf plus the ladder
cpadp_open  outp_open 0 10p
cpadn_open  outn_open 0 10p
rfltp_open  outp_open fltp_open 160k
rfltn_open  outn_open fltn_open 160k
cfltp_open  fltp_open 0 100n
cfltn_open  fltn_open 0 100n
rfbp_open   outp_open vcm_in_open 148k
rfbn_open   outn_open vcm_in_open 148k

* ---------------------------------------------------------------------------
* TIA woken from power-down, filter at VDD/2
* ---------------------------------------------------------------------------
* The bias block wakes with the OTA, on bias_en.

vsup_tia   vdd_tia 0 {vdd}
xbias_tia  vdd_bias 0 wake vcm_tia vcm_in_tia ibn_gm_tia ibn_bias_tia 0 vdd_bias crila_bias
xgmb_tia   vdd_bias 0 ibn_gm_tia wake vbn_tia en_b_tia vcp_tia crila_transconductor_bias
vmeter_tia ibn_tia ibn_bias_tia 0
xtia  vdd_tia 0 inp_tia inn_tia outp_tia outn_tia outp_tia outn_tia
+ vcm_tia ibn_tia wake release crila_ota
xfb_tia  outp_tia outn_tia inp_tia inn_tia 0 crila_tia_feedback
xladp_tia inp_tia vcm_in_tia 0 sky130_fd_pr__res_high_po w=0.69 l=103   $ 3R, 48 kOhm
xladn_tia inn_tia vcm_in_tia 0 sky130_fd_pr__res_high_po w=0.69 l=103
cpadp_tia  outp_tia 0 10p
cpadn_tia  outn_tia 0 10p
rfltp_tia  outp_tia fltp_tia 160k
rfltn_tia  outn_tia fltn_tia 160k
cfltp_tia  fltp_tia 0 100n
cfltn_tia  fltn_tia 0 100n

* ---------------------------------------------------------------------------
* TIA woken from power-down, filter discharged
* ---------------------------------------------------------------------------
* The filter capacitors barely move in 25 us, so they are held at 0 V and
* each pin sources VDD/2 over 160 kOhm.

vsup_flat  vdd_flat 0 {vdd}
xbias_flat vdd_bias 0 wake vcm_flat vcm_in_flat ibn_gm_flat ibn_flat 0 vdd_bias crila_bias
xgmb_flat  vdd_bias 0 ibn_gm_flat wake vbn_flat en_b_flat vcp_flat crila_transconductor_bias
xflat vdd_flat 0 inp_flat inn_flat outp_flat outn_flat outp_flat outn_flat
+ vcm_flat ibn_flat wake release crila_ota
xfb_flat  outp_flat outn_flat inp_flat inn_flat 0 crila_tia_feedback
xladp_flat inp_flat vcm_in_flat 0 sky130_fd_pr__res_high_po w=0.69 l=103
xladn_flat inn_flat vcm_in_flat 0 sky130_fd_pr__res_high_po w=0.69 l=103
cpadp_flat outp_flat 0 10p
cpadn_flat outn_flat 0 10p
rfltp_flat outp_flat 0 160k
rfltn_flat outn_flat 0 160k

* ---------------------------------------------------------------------------
* Held in power-down, for leakage
* ---------------------------------------------------------------------------
* The sleeping bias block pulls vcm to vss and leaves vcm_in to its keeper,
* as in the macro.

vsup_off   vdd_off 0 {vdd}
xbias_off  vdd_bias 0 off vcm_off vcm_in_off ibn_gm_off ibn_off 0 vdd_bias crila_bias
xgmb_off   vdd_bias 0 ibn_gm_off off vbn_off en_b_off vcp_off crila_transconductor_bias
xoff  vdd_off 0 inp_off inn_off outp_off outn_off outp_off outn_off
+ vcm_off ibn_off off off crila_ota
xfb_off  outp_off outn_off inp_off inn_off 0 crila_tia_feedback
xladp_off inp_off vcm_in_off 0 sky130_fd_pr__res_high_po w=0.69 l=103
xladn_off inn_off vcm_in_off 0 sky130_fd_pr__res_high_po w=0.69 l=103
cpadp_off  outp_off 0 10p
cpadn_off  outn_off 0 10p
rfltp_off  outp_off 0 160k
rfltn_off  outn_off 0 160k

* ---------------------------------------------------------------------------
* Wire loads of the macro's bias nets
* ---------------------------------------------------------------------------

cw_vcm_open     vcm_open     0 30f
cw_vcm_in_open  vcm_in_open  0 50f
cw_ibn_gm_open  ibn_gm_open  0 30f
cw_ibn_open     ibn_open     0 30f
cw_vcm_tia      vcm_tia      0 30f
cw_vcm_in_tia   vcm_in_tia   0 50f
cw_ibn_gm_tia   ibn_gm_tia   0 30f
cw_ibn_tia      ibn_tia      0 30f
cw_vcm_flat     vcm_flat     0 30f
cw_vcm_in_flat  vcm_in_flat  0 50f
cw_ibn_gm_flat  ibn_gm_flat  0 30f
cw_ibn_flat     ibn_flat     0 30f
cw_vcm_off      vcm_off      0 30f
cw_vcm_in_off   vcm_in_off   0 50f
cw_ibn_gm_off   ibn_gm_off   0 30f
cw_ibn_off      ibn_off      0 30f

* ---------------------------------------------------------------------------
* Wire loads, while the schematic is simulated
* ---------------------------------------------------------------------------

.include loads/crila_ota.sp

xloads_open 0 outp_open outn_open outp_open outn_open xopen.bias_en_b
+ xopen.preset xopen.nbias xopen.vbp2 xopen.vbn2 xopen.vbpc xopen.bpc1
+ xopen.bpc2 xopen.vbnc xopen.bnc1 xopen.tail xopen.foldp xopen.foldn
+ xopen.stagep xopen.stagen xopen.sinkp xopen.sinkn xopen.zp1 xopen.zn1
+ xopen.zp2 xopen.zn2 xopen.zp3 xopen.zn3 xopen.zp4 xopen.zn4 xopen.zp5
+ xopen.zn5 xopen.zp6 xopen.zn6 xopen.zp7 xopen.zn7
+ xopen.zp xopen.zn xopen.rsp1 xopen.rsn1 xopen.vcms xopen.tailcm
+ xopen.cma xopen.cmb xopen.tailsw xopen.dcm xopen.pcm xopen.vctrl xopen.rcm1
+ xopen.vccm crila_ota_loads

xloads_tia 0 outp_tia outn_tia outp_tia outn_tia xtia.bias_en_b xtia.preset
+ xtia.nbias xtia.vbp2 xtia.vbn2 xtia.vbpc xtia.bpc1 xtia.bpc2 xtia.vbnc
+ xtia.bnc1 xtia.tail xtia.foldp xtia.foldn xtia.stagep xtia.stagen xtia.sinkp
+ xtia.sinkn xtia.zp1 xtia.zn1 xtia.zp2 xtia.zn2 xtia.zp3 xtia.zn3 xtia.zp4
+ xtia.zn4 xtia.zp5 xtia.zn5 xtia.zp6 xtia.zn6 xtia.zp7 xtia.zn7
+ xtia.zp xtia.zn xtia.rsp1 xtia.rsn1 xtia.vcms
+ xtia.tailcm xtia.cma xtia.cmb xtia.tailsw xtia.dcm xtia.pcm xtia.vctrl
+ xtia.rcm1 xtia.vccm crila_ota_loads

xloads_flat 0 outp_flat outn_flat outp_flat outn_flat xflat.bias_en_b
+ xflat.preset xflat.nbias xflat.vbp2 xflat.vbn2 xflat.vbpc xflat.bpc1
+ xflat.bpc2 xflat.vbnc xflat.bnc1 xflat.tail xflat.foldp xflat.foldn
+ xflat.stagep xflat.stagen xflat.sinkp xflat.sinkn xflat.zp1 xflat.zn1
+ xflat.zp2 xflat.zn2 xflat.zp3 xflat.zn3 xflat.zp4 xflat.zn4 xflat.zp5
+ xflat.zn5 xflat.zp6 xflat.zn6 xflat.zp7 xflat.zn7
+ xflat.zp xflat.zn xflat.rsp1 xflat.rsn1 xflat.vcms xflat.tailcm
+ xflat.cma xflat.cmb xflat.tailsw xflat.dcm xflat.pcm xflat.vctrl xflat.rcm1
+ xflat.vccm crila_ota_loads

xloads_off 0 outp_off outn_off outp_off outn_off xoff.bias_en_b xoff.preset
+ xoff.nbias xoff.vbp2 xoff.vbn2 xoff.vbpc xoff.bpc1 xoff.bpc2 xoff.vbnc
+ xoff.bnc1 xoff.tail xoff.foldp xoff.foldn xoff.stagep xoff.stagen xoff.sinkp
+ xoff.sinkn xoff.zp1 xoff.zn1 xoff.zp2 xoff.zn2 xoff.zp3 xoff.zn3 xoff.zp4
+ xoff.zn4 xoff.zp5 xoff.zn5 xoff.zp6 xoff.zn6 xoff.zp7 xoff.zn7
+ xoff.zp xoff.zn xoff.rsp1 xoff.rsn1 xoff.vcms
+ xoff.tailcm xoff.cma xoff.cmb xoff.tailsw xoff.dcm xoff.pcm xoff.vctrl
+ xoff.rcm1 xoff.vccm crila_ota_loads

.nodeset v(outp_open)={vdd/2} v(outn_open)={vdd/2}

.control
set num_threads=1
save v(vcm_tia) v(vcm_flat) v(outp_tia) v(outn_tia) v(outp_flat) v(outn_flat)
+ i(vsup_tia) i(vsup_off) i(vmeter_open) i(vmeter_tia)
+ v(inp_open) v(inn_open) v(outp_open) v(outn_open)

* bias current, refused if the bias block did not start
op
let ibn_ota_ua = 1e6 * i(vmeter_open)
if ibn_ota_ua < 1
  echo "error: the open-loop copy's bias block gives $&ibn_ota_ua uA"
  quit 1
end
echo "ibn_ota_ua = $&ibn_ota_ua"

* offset, input-referred through the unity servo
let offset = 1000 * (v(inp_open) - v(inn_open))
echo "offset_mv = $&offset"

* open-loop gain into the TIA's load
ac dec 20 10 1g
let gain = v(outp_open) - v(outn_open)
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
let dc_gain = gain_db[0]
echo "dc_gain_db = $&dc_gain"
let unity = -1
meas ac unity when gain_db=0 cross=last
if unity gt 0
  meas ac unity_phase find gain_phase at=$&unity
  let unity_mhz = unity / 1e6
  let margin = 180 + unity_phase
  echo "unity_mhz = $&unity_mhz"
  echo "open_loop_margin_deg = $&margin"
end

* wake-up from power-down, then settled figures
tran 20n 25u
let cm_tia = (v(outp_tia) + v(outn_tia)) / 2 - v(vcm_tia)
let cm_flat = (v(outp_flat) + v(outn_flat)) / 2 - v(vcm_flat)
let cm_tia_end = 0
let cm_flat_end = 0
let supply = 0
let leakage = 0
let woken_bias = 0
unlet cm_tia_end cm_flat_end supply leakage woken_bias
meas tran cm_tia_end avg cm_tia from=20u to=25u
meas tran cm_flat_end avg cm_flat from=20u to=25u
meas tran supply avg i(vsup_tia) from=20u to=25u
meas tran leakage avg i(vsup_off) from=20u to=25u
meas tran woken_bias avg i(vmeter_tia) from=20u to=25u
if length(cm_tia_end) = 0 or length(cm_flat_end) = 0 or length(supply) = 0 or length(leakage) = 0 or length(woken_bias) = 0
  echo "error: no settled average"
  quit 1
end
let ibn_woken_ua = 1e6 * woken_bias
if ibn_woken_ua < 1
  echo "error: the woken copy's bias block gives $&ibn_woken_ua uA"
  quit 1
end
let cm_error = 1000 * cm_tia_end
let cm_error_flat = 1000 * cm_flat_end
let supply_ua = -1e6 * supply
let leak_na = -1e9 * leakage
echo "ibn_ota_woken_ua = $&ibn_woken_ua"
echo "cm_error_mv = $&cm_error"
echo "cm_error_discharged_mv = $&cm_error_flat"
echo "supply_ua = $&supply_ua"
echo "pd_leak_na = $&leak_na"

* common-mode error held in preset, just before cm_en
let preset_tia = 0
let preset_flat = 0
unlet preset_tia preset_flat
meas tran preset_tia find cm_tia at=6.98u
meas tran preset_flat find cm_flat at=6.98u
if length(preset_tia) = 0 or length(preset_flat) = 0
  echo "error: no preset level"
  quit 1
end
let preset_tia_mv = 1000 * preset_tia
let preset_flat_mv = 1000 * preset_flat
echo "cm_preset_mv = $&preset_tia_mv"
echo "cm_preset_discharged_mv = $&preset_flat_mv"

* settling after cm_en: last time outside 10 mV, counted from 7 us
let outside = (abs(cm_tia) gt 0.01 or abs(cm_flat) gt 0.01) and (time gt 7u)
let settle = 7u
let k = 0
while k lt length(time)
  if outside[k] gt 0
    let settle = time[k]
  end
  let k = k + 1
end
let cm_settle_us = (settle - 7u) * 1e6
echo "cm_settle_us = $&cm_settle_us"
.endc
.end
