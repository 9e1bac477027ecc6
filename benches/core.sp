CRILA core: transimpedance at code 7 from a differential 1 kHz current
* ---------------------------------------------------------------------------
* core.sp   Core alone, demodulated output against 2 Rf (7/8) (2/pi)
* ---------------------------------------------------------------------------
* A differential sine current stands in for the transconductor, and bench
* sources stand in for the bias block, with the macro awake throughout. The
* reference is in phase for the first two periods and in antiphase for the
* next two; the second period of each is averaged. Only the core's ports are
* reached, so the same deck runs on the schematic and on the extraction.

.param ipeak    = 1u
.param period   = 1m
.param rf       = 100k
.csparam ipeak  = {ipeak}
.csparam period = {period}
.csparam rf     = {rf}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/crila_core.sp

* supply, references and enables
vsupply vdda   0 {vdd}
vvcm    vcm    0 {vdd/2}
vvcmin  vcm_in 0 {vdd/2}
iota    ibn_ota 0 5u
ven     bias_en 0 {vdd}
vcmen   cm_en   0 {vdd}

* code 7
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* differential input current, flowing into inp_i while the reference is high
iinp 0 inp_i sin(0 {ipeak} 1k)
iinn 0 inn_i sin(0 {-ipeak} 1k)

* reference through the kit buffer, flipped after two periods
vsquare square 0 pulse(0 {vdd} 0 20n 20n {period/2 - 20n} {period})
vflip   flip   0 pulse(0 {vdd} {2*period} 20n 20n 1 2)
vbench  vbench 0 {vdd}
xxor square flip 0 0 vbench vbench ref_raw sky130_fd_sc_hd__xor2_1
xbuf ref_raw 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* pads, with the OTA's drive joined to the outputs as in the macro
cpadp outp 0 10p
cpadn outn 0 10p
xcore vdda 0 ref inp_i inn_i outp outn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

* The extraction at ff otherwise finds its operating point only through the
* transient fallback. Port nets only, so the guesses hold for both netlists.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp_i)={vdd/2} v(inn_i)={vdd/2}

.control
set num_threads=1
save v(outp) v(outn)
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
let out_in = 0
let out_anti = 0
unlet out_in out_anti
meas tran out_in avg out_diff from=$&start_in to=$&stop_in
meas tran out_anti avg out_diff from=$&start_anti to=$&stop_anti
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
.endc
.end
