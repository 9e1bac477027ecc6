CRILA model parameters: core transresistance per code, offset, pole and currents
* ---------------------------------------------------------------------------
* model_core.sp   Core block run for the real-number model
* ---------------------------------------------------------------------------
* A floating current source between inn_i and inp_i stands in for the
* transconductor. The bias block gives vcm, vcm_in and ibn_ota, asleep and
* awake, from a supply of its own, so vsupply carries the core alone. The
* core sleeps, wakes, steps through codes 0 to 7 with the reference held
* high, then runs the reference at code 7 with zero input, in phase, in
* antiphase and at 90 and 270 degrees.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param ipeak    = 1u
.param period   = 1m
.param t_bias   = 10u
.param t_cm     = 30u
.param t_static = 50u
.param step     = 30u
.param t_run    = {t_static + 8*step + 10u}
.param t_sig    = {t_run + period}
.csparam ipeak    = {ipeak}
.csparam period   = {period}
.csparam t_bias   = {t_bias}
.csparam t_cm     = {t_cm}
.csparam t_static = {t_static}
.csparam step     = {step}
.csparam t_run    = {t_run}
.csparam t_sig    = {t_sig}

* ---------------------------------------------------------------------------
* Supply, references and enables
* ---------------------------------------------------------------------------

vsupply vdda    0 {vdd}
vbiasdd vdd_bias 0 {vdd}
ven     bias_en 0 pwl(0 0 {t_bias} 0 {t_bias + 20n} {vdd})
vcmen   cm_en   0 pwl(0 0 {t_cm} 0 {t_cm + 20n} {vdd})

* bias block, its transconductor output into the transconductor's own
* input diode (two 20/10 LVT units)
xbias   vdd_bias 0 bias_en vcm vcm_in ibn_gm ibn_ota 0 vdd_bias crila_bias
xgmda   ibn_gm ibn_gm vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmdb   ibn_gm ibn_gm vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_vcm     vcm     0 30f
cw_vcm_in  vcm_in  0 50f
cw_ibn_gm  ibn_gm  0 30f
cw_ibn_ota ibn_ota 0 30f

* ---------------------------------------------------------------------------
* Gain word
* ---------------------------------------------------------------------------
* Code 7 outside the static steps, codes 0 to 7 in turn inside them

vbit0 code0 0 pulse({vdd} 0 {t_static} 10n 10n {step - 10n} {2*step} 4)
vbit1 code1 0 pulse({vdd} 0 {t_static} 10n 10n {2*step - 10n} {4*step} 2)
vbit2 code2 0 pulse({vdd} 0 {t_static} 10n 10n {4*step - 10n} {8*step} 1)
rbit0 code0 gain0 10k
rbit1 code1 gain1 10k
rbit2 code2 gain2 10k

* ---------------------------------------------------------------------------
* Differential input current into inp_i
* ---------------------------------------------------------------------------
* +ipeak for the first half of each static code, -ipeak for the second, then
* a sine from t_sig

istat_plus  inn_i inp_i pulse(0 {ipeak} {t_static} 10n 10n {step/2 - 10n} {step} 8)
istat_minus inn_i inp_i pulse(0 {-ipeak} {t_static + step/2} 10n 10n {step/2 - 10n} {step} 8)
isignal     inn_i inp_i sin(0 {ipeak} 1k {t_sig})

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* A 1 kOhm source with 20 ns edges. The flip holds ref high through the
* static codes, then inverts it for antiphase and 270 degrees. The select
* takes the square that starts a quarter period late, and changes only while
* both squares are low, so ref carries no glitch.

vsquare   square   0 pulse(0 1 {t_run} 20n 20n {period/2 - 20n} {period})
vsquare90 square90 0 pulse(0 1 {t_run + period/4} 20n 20n {period/2 - 20n} {period})
vflip     flip     0 pwl(0 1 {t_run - 5u} 1 {t_run - 5u + 20n} 0
+                        {t_sig + 1.25*period} 0 {t_sig + 1.25*period + 20n} 1
+                        {t_sig + 2.75*period} 1 {t_sig + 2.75*period + 20n} 0
+                        {t_sig + 4*period} 0 {t_sig + 4*period + 20n} 1)
vselect   select   0 pwl(0 0 {t_sig + 2.85*period} 0 {t_sig + 2.85*period + 20n} 1)
bref      ref_source 0 v = {vdd} * abs(v(flip) - (1 - v(select)) * v(square) - v(select) * v(square90))
rref      ref_source ref 1k

* ---------------------------------------------------------------------------
* Core and its loads
* ---------------------------------------------------------------------------

cpadp  outp  0     10p
rfiltp outp  filtp 160k
cfiltp filtp 0     100n
cpadn  outn  0     10p
rfiltn outn  filtn 160k
cfiltn filtn 0     100n
xcore vdda 0 ref inp_i inn_i outp outn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp_i)={vdd/2} v(inn_i)={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(inp_i) v(inn_i) v(ibn_ota) i(vsupply)
let t_stop = t_sig + 5.25 * period
tran 1u $&t_stop 0 5u
let out_diff = v(outp) - v(outn)
let in_diff = v(inp_i) - v(inn_i)
let in_mean = (v(inp_i) + v(inn_i)) / 2
let supply = -i(vsupply)

let t_end = time[length(time) - 1]
if t_end < t_stop - 1u
  echo "error: core run ended early"
  quit 1
end

* supply current asleep, waking and awake
let pd_current = 0
let wake_current = 0
let active_current = 0
unlet pd_current wake_current active_current
let t1 = t_cm - 0.5 * (t_cm - t_bias)
meas tran pd_current avg supply from=0 to=$&t_bias
meas tran wake_current avg supply from=$&t1 to=$&t_cm
let t1 = t_run
let t2 = t_run + period
meas tran active_current avg supply from=$&t1 to=$&t2
if length(pd_current) = 0 or length(wake_current) = 0 or length(active_current) = 0
  echo "error: no supply current"
  quit 1
end
echo "core_pd_current = $&pd_current"
echo "core_wake_current = $&wake_current"
echo "core_active_current = $&active_current"
echo "core_ipeak = $&ipeak"

* static codes, last third of each half
let code = 0
while code < 8
  let t_plus = t_static + code * step + step / 3
  let t_plus_end = t_static + code * step + step / 2
  let t_minus = t_plus + step / 2
  let t_minus_end = t_plus_end + step / 2
  let plus = 0
  let minus = 0
  unlet plus minus
  meas tran plus avg out_diff from=$&t_plus to=$&t_plus_end
  meas tran minus avg out_diff from=$&t_minus to=$&t_minus_end
  if length(plus) = 0 or length(minus) = 0
    echo "error: no static average"
    quit 1
  end
  echo "static_plus_code$&code = $&plus"
  echo "static_minus_code$&code = $&minus"
  let code = code + 1
end

* input nodes at code 7, and the OTA bias node
let t_plus = t_static + 7 * step + step / 3
let t_plus_end = t_static + 7 * step + step / 2
let t_minus = t_plus + step / 2
let t_minus_end = t_plus_end + step / 2
let in_plus = 0
let in_minus = 0
let in_level_p = 0
let in_level_n = 0
let ota_level = 0
unlet in_plus in_minus in_level_p in_level_n ota_level
meas tran in_plus avg in_diff from=$&t_plus to=$&t_plus_end
meas tran in_minus avg in_diff from=$&t_minus to=$&t_minus_end
let t1 = t_run
let t2 = t_run + period
meas tran in_level_p avg v(inp_i) from=$&t1 to=$&t2
meas tran in_level_n avg v(inn_i) from=$&t1 to=$&t2
meas tran ota_level avg v(ibn_ota) from=$&t1 to=$&t2
if length(in_plus) = 0 or length(in_minus) = 0 or length(in_level_p) = 0 or length(in_level_n) = 0 or length(ota_level) = 0
  echo "error: no input level"
  quit 1
end
echo "input_diff_plus = $&in_plus"
echo "input_diff_minus = $&in_minus"
echo "input_level_p = $&in_level_p"
echo "input_level_n = $&in_level_n"
echo "ota_bias_level = $&ota_level"

* TIA pole from the code 7 step from +ipeak to -ipeak
let t_edge = t_static + 7 * step + step / 2
let t_after = t_edge + step / 2
let plus = 0
let minus = 0
let crossing = 0
unlet plus minus crossing
meas tran plus avg out_diff from=$&t_plus to=$&t_plus_end
meas tran minus avg out_diff from=$&t_minus to=$&t_minus_end
let level = plus - (1 - exp(-1)) * (plus - minus)
meas tran crossing when out_diff=$&level fall=1 from=$&t_edge to=$&t_after
if length(crossing) = 0
  echo "error: no step response"
  quit 1
end
let tau_us = 1e6 * (crossing - t_edge)
echo "tia_tau_us = $&tau_us"

* running reference at code 7
let offset = 0
let in_phase = 0
let antiphase = 0
let phase90 = 0
let phase270 = 0
unlet offset in_phase antiphase phase90 phase270
let t1 = t_run
let t2 = t_run + period
meas tran offset avg out_diff from=$&t1 to=$&t2
let t1 = t_sig + 0.25 * period
let t2 = t1 + period
meas tran in_phase avg out_diff from=$&t1 to=$&t2
let t1 = t_sig + 1.5 * period
let t2 = t1 + period
meas tran antiphase avg out_diff from=$&t1 to=$&t2
let t1 = t_sig + 3 * period
let t2 = t1 + period
meas tran phase90 avg out_diff from=$&t1 to=$&t2
let t1 = t_sig + 4.25 * period
let t2 = t1 + period
meas tran phase270 avg out_diff from=$&t1 to=$&t2
if length(offset) = 0 or length(in_phase) = 0 or length(antiphase) = 0 or length(phase90) = 0 or length(phase270) = 0
  echo "error: no running average"
  quit 1
end
echo "running_offset = $&offset"
echo "running_in_phase = $&in_phase"
echo "running_antiphase = $&antiphase"
echo "running_phase90 = $&phase90"
echo "running_phase270 = $&phase270"
.endc
.end
