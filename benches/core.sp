CRILA core: transimpedance at code 7 from a differential 1 kHz current
* ---------------------------------------------------------------------------
* core.sp   Core alone, demodulated output against 2 Rf (7/8) (2/pi)
* ---------------------------------------------------------------------------
* The core is driven as the macro drives it. The bias block gives vcm, vcm_in
* and ibn_ota, and the transconductor, with its pins on their own bias through
* the coupling capacitors, loads each input with its output resistance while
* a differential sine current is fed in beside it. Each output carries its pad
* and the off-chip filter. The reference is in phase for the first two periods
* and in antiphase for the next two; the second period of each is averaged.
* Only the core's ports are reached, so the same deck runs on the schematic
* and on the extraction.

.param ipeak    = 1u
.param period   = 1m
.param rf       = 100k
.param vreplica = 0.1
.csparam ipeak    = {ipeak}
.csparam period   = {period}
.csparam rf       = {rf}
.csparam vreplica = {vreplica}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/crila_core.sp
.include blocks/crila_bias.sp
.include blocks/crila_transconductor.sp

* supply and enables, awake throughout
vsupply vdda    0 {vdd}
ven     bias_en 0 {vdd}
vcmen   cm_en   0 {vdd}

* code 7
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

xbias vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota 0 vdda crila_bias
xgm   vdda 0 inp inn vcm_in ibn_gm bias_en inp_i inn_i drainp drainp
+ drainn drainn 0 vcm_in vcm_in crila_transconductor

* pins on their 1 MOhm bias, coupled to a quiet source
vquiet quiet 0 {vdd/2}
ccplp  quiet inp 100n
ccpln  quiet inn 100n

* differential test current, flowing into inp_i while the reference is high
iinp 0 inp_i sin(0 {ipeak} 1k)
iinn 0 inn_i sin(0 {-ipeak} 1k)

* wire loads and well junctions of both schematics
.include loads/crila_bias.sp
.include loads/crila_transconductor.sp
xbias_loads 0 vdda xbias.bias_en_b xbias.bias_on xbias.vbn xbias.vbp xbias.nr xbias.st
+ xbias.st_a xbias.vcm_top xbias.vcm_a xbias.vcm_b xbias.vcm_bot xbias.vin_top xbias.vin_bot
+ xbias.keep_mid xbias.keep_up xbias.keep_down xbias.keep_ref xbias.keep_top xbias.keep_bottom
+ crila_bias_loads
xgm_loads 0 xgm.xplus.gate xgm.xplus.mid xgm.xplus.vcas xgm.xplus.lift
+ xgm.xplus.shift xgm.xplus.cascode xgm.xplus.hold xgm.xplus.hold_cut
+ xgm.source_p drainp xgm.xminus.gate xgm.xminus.mid xgm.xminus.vcas
+ xgm.xminus.lift xgm.xminus.shift xgm.xminus.cascode xgm.xminus.hold
+ xgm.xminus.hold_cut xgm.source_n drainn xgm.vbn xgm.en_b xgm.vcp
+ xgm.xplus.cascode_q xgm.xplus.hold_q xgm.xplus.hold_cut_q xgm.xminus.cascode_q
+ xgm.xminus.hold_q xgm.xminus.hold_cut_q xgm.vcm_q xgm.en_q_b crila_transconductor_loads

* wire loads of the macro
cw_bias_en bias_en 0 50f
cw_cm_en   cm_en   0 50f
cw_inp_i   inp_i   0 30f
cw_inn_i   inn_i   0 30f
cw_vcm     vcm     0 30f
cw_vcm_in  vcm_in  0 50f
cw_ibn_gm  ibn_gm  0 30f
cw_ibn_ota ibn_ota 0 30f

* ---------------------------------------------------------------------------
* Reference through the kit buffer, flipped after two periods
* ---------------------------------------------------------------------------

vsquare square 0 pulse(0 {vdd} 0 20n 20n {period/2 - 20n} {period})
vflip   flip   0 pulse(0 {vdd} {2*period} 20n 20n 1 2)
vbench  vbench 0 {vdd}
xxor square flip 0 0 vbench vbench ref_raw sky130_fd_sc_hd__xor2_1
xbuf ref_raw 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Core and its loads
* ---------------------------------------------------------------------------
* The OTA's drive is joined to the outputs, as in the macro.

xcore vdda 0 ref inp_i inn_i outp outn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

cpadp outp 0    10p
cpadn outn 0    10p
rfltp outp fltp 160k
rfltn outn fltn 160k
cfltp fltp 0    100n
cfltn fltn 0    100n

* ---------------------------------------------------------------------------
* Rf replica
* ---------------------------------------------------------------------------
* Fifty of Rf's units in series, with vreplica across them about VDD/2 and the
* body at vss as in the core, so the kit's corner of the string is read in
* the same run.

.subckt core_rf_replica_ten a b vss
xu1  a  n1 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu2  n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu3  n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu4  n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu5  n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu6  n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu7  n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu8  n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu9  n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xu10 n9 b  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends core_rf_replica_ten

vreplica_a replica_a 0 {vdd/2 + vreplica/2}
vreplica_b replica_b 0 {vdd/2 - vreplica/2}
xreplica1 replica_a  replica_m1 0 core_rf_replica_ten
xreplica2 replica_m1 replica_m2 0 core_rf_replica_ten
xreplica3 replica_m2 replica_m3 0 core_rf_replica_ten
xreplica4 replica_m3 replica_m4 0 core_rf_replica_ten
xreplica5 replica_m4 replica_b  0 core_rf_replica_ten

* The extraction at ff otherwise finds its operating point only through the
* transient fallback. Port nets only, so the guesses hold for both netlists.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp_i)={vdd/2} v(inn_i)={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) i(vreplica_a)
tran 1u 4m 0 5u
let out_diff = v(outp) - v(outn)
let start_in = period
let start_anti = 3 * period
let stop_in = start_in + period
let stop_anti = start_anti + period
let t_end = time[length(time) - 1]
if stop_anti > t_end
  echo "error: measurement window ends after the run"
  quit 1
end

* demodulated output against the nominal Rf
let out_in = 0
let out_anti = 0
let replica_current = 0
unlet out_in out_anti replica_current
meas tran out_in avg out_diff from=$&start_in to=$&stop_in
meas tran out_anti avg out_diff from=$&start_anti to=$&stop_anti
meas tran replica_current avg i(vreplica_a) from=$&start_in to=$&stop_anti
if length(out_in) = 0 or length(out_anti) = 0
  echo "error: no average"
  quit 1
end
let demodulated = (out_in - out_anti) / 2
let expected = 2 * rf * 7 / 8 * 2 / pi * ipeak
echo "core: in phase $&out_in V, antiphase $&out_anti V, demodulated $&demodulated V, expected $&expected V"
if demodulated <= 0
  echo "error: demodulated output not positive"
  quit 1
end
let error_code7_db = 20 * log10(demodulated / expected)
echo "error_code7_db = $&error_code7_db"

* against the replica, refused outside 10 kOhm to 1 MOhm
if length(replica_current) = 0
  echo "error: no replica current"
  quit 1
end
let replica_ohm = -1
if -replica_current > 0
  let replica_ohm = vreplica / (-replica_current)
end
if replica_ohm < 1e4 or replica_ohm > 1e6
  echo "error: the Rf replica reads $&replica_ohm Ohm"
  quit 1
end
let rf_replica_kohm = replica_ohm / 1k
let expected_own = 2 * replica_ohm * 7 / 8 * 2 / pi * ipeak
let error_own_rf_db = 20 * log10(demodulated / expected_own)
echo "rf_replica_kohm = $&rf_replica_kohm"
echo "error_own_rf_db = $&error_own_rf_db"
.endc
.end
