CRILA model parameters: transconductor gm, input resistance and bias currents
* ---------------------------------------------------------------------------
* model_front.sp   Bias and transconductor block run for the model
* ---------------------------------------------------------------------------
* The bias block and the transconductor sleep, then wake, and a differential
* 1 kHz sine reaches the pins through 10 kOhm and 100 nF a side. Bench
* sources hold each transconductor output and the OTA bias node at the
* levels that the core run measured, and read their currents. Before the
* sine, the held outputs step apart, together and apart again for the output
* resistance.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* level_p, level_n and ota_level, written from the core run
.include core_levels.sp

.param vpp       = 3.5m
.param period    = 1m
.param t_bias    = 10u
.param t_hold    = 30u
.param hold_time = 20u
.param t_sig     = 100u
.param hold_step = 20m
.csparam period    = {period}
.csparam t_bias    = {t_bias}
.csparam t_sig     = {t_sig}
.csparam t_hold    = {t_hold}
.csparam hold_time = {hold_time}
.csparam hold_step = {hold_step}

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------

vsupply vdda    0 {vdd}
ven     bias_en 0 pwl(0 0 {t_bias} 0 {t_bias + 20n} {vdd})

* ---------------------------------------------------------------------------
* Pins
* ---------------------------------------------------------------------------

vsourcep sourcep 0 sin(0 {vpp/4} 1k {t_sig})
vsourcen sourcen 0 sin(0 {-vpp/4} 1k {t_sig})
rsourcep sourcep drivep 10k
rsourcen sourcen driven 10k
ccplp    drivep  coupledp 100n
ccpln    driven  coupledn 100n
vpinp    coupledp inp 0
vpinn    coupledn inn 0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xbias vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota 0 vdda crila_bias
xgm   vdda 0 inp inn vcm_in ibn_gm bias_en outp_i outn_i drainp drainp drainn drainn
+ 0 vcm_in vcm_in crila_transconductor

* core stand-ins: outputs and the OTA's bias diode held at their levels
vholdp   outp_i  0 pwl(0 {level_p} {t_hold} {level_p} {t_hold + 1u} {level_p + hold_step}
+                      {t_hold + hold_time} {level_p + hold_step} {t_hold + hold_time + 1u} {level_p - hold_step}
+                      {t_hold + 2*hold_time} {level_p - hold_step} {t_hold + 2*hold_time + 1u} {level_p + hold_step}
+                      {t_hold + 3*hold_time} {level_p + hold_step} {t_hold + 3*hold_time + 1u} {level_p})
vholdn   outn_i  0 pwl(0 {level_n} {t_hold} {level_n} {t_hold + 1u} {level_n - hold_step}
+                      {t_hold + hold_time} {level_n - hold_step} {t_hold + hold_time + 1u} {level_n + hold_step}
+                      {t_hold + 2*hold_time} {level_n + hold_step} {t_hold + 2*hold_time + 1u} {level_n - hold_step}
+                      {t_hold + 3*hold_time} {level_n - hold_step} {t_hold + 3*hold_time + 1u} {level_n})
vholdota ibn_ota 0 {ota_level}

* window marks
* The corners of this source put time points exactly on the window edges, so
* each average spans exactly one whole period.
vmark mark 0 pwl(0 0 {t_sig + 0.25*period} 0 {t_sig + 0.25*period + 1n} 1
+                {t_sig + 1.25*period} 1 {t_sig + 1.25*period + 1n} 0)
rmark mark 0 1k

* wire loads of the macro
cw_vcm     vcm     0 30f
cw_vcm_in  vcm_in  0 50f
cw_ibn_gm  ibn_gm  0 30f
cw_ibn_ota ibn_ota 0 30f
cw_outp_i  outp_i  0 30f
cw_outn_i  outn_i  0 30f

.control
set num_threads=1
save v(inp) v(inn) v(vcm) v(vcm_in) i(vsupply) i(vholdp) i(vholdn) i(vholdota) i(vpinp) i(vpinn)
let t_stop = t_sig + 1.25 * period
tran 1u $&t_stop 0 2u
let t_end = time[length(time) - 1]
if t_end < t_stop - 1u
  echo "error: front run ended early"
  quit 1
end

let supply = -i(vsupply)
let pin_diff = v(inp) - v(inn)
let out_diff = (i(vholdp) - i(vholdn)) / 2
let pin_current = i(vpinp) - i(vpinn)
let phase = 2 * pi * 1k * (time - t_sig)
let pin_sin = pin_diff * sin(phase)
let pin_cos = pin_diff * cos(phase)
let out_sin = out_diff * sin(phase)
let out_cos = out_diff * cos(phase)
let current_sin = pin_current * sin(phase)
let current_cos = pin_current * cos(phase)

* whole period after the coupling has settled
let t1 = t_sig + 0.25 * period
let t2 = t1 + period
let pd_current = 0
let active_current = 0
let ota_current = 0
let vcm_level = 0
let vcm_in_level = 0
let pin_sin_avg = 0
let pin_cos_avg = 0
let out_sin_avg = 0
let out_cos_avg = 0
let current_sin_avg = 0
let current_cos_avg = 0
unlet pd_current active_current ota_current vcm_level vcm_in_level
unlet pin_sin_avg pin_cos_avg out_sin_avg out_cos_avg current_sin_avg current_cos_avg
meas tran pd_current avg supply from=0 to=$&t_bias
meas tran active_current avg supply from=$&t1 to=$&t2
meas tran ota_current avg i(vholdota) from=$&t1 to=$&t2
meas tran vcm_level avg v(vcm) from=$&t1 to=$&t2
meas tran vcm_in_level avg v(vcm_in) from=$&t1 to=$&t2
meas tran pin_sin_avg avg pin_sin from=$&t1 to=$&t2
meas tran pin_cos_avg avg pin_cos from=$&t1 to=$&t2
meas tran out_sin_avg avg out_sin from=$&t1 to=$&t2
meas tran out_cos_avg avg out_cos from=$&t1 to=$&t2
meas tran current_sin_avg avg current_sin from=$&t1 to=$&t2
meas tran current_cos_avg avg current_cos from=$&t1 to=$&t2
if length(pd_current) = 0 or length(active_current) = 0 or length(ota_current) = 0 or length(vcm_level) = 0 or length(vcm_in_level) = 0
  echo "error: no bias figure"
  quit 1
end
* held outputs, second half of each step; the two steps apart bracket the
* one together, so a slow drift cancels
let out_apart = 0
let out_together = 0
let out_apart_again = 0
unlet out_apart out_together out_apart_again
let t3 = t_hold + 0.5 * hold_time
let t4 = t_hold + hold_time
meas tran out_apart avg out_diff from=$&t3 to=$&t4
let t3 = t3 + hold_time
let t4 = t4 + hold_time
meas tran out_together avg out_diff from=$&t3 to=$&t4
let t3 = t3 + hold_time
let t4 = t4 + hold_time
meas tran out_apart_again avg out_diff from=$&t3 to=$&t4
if length(out_apart) = 0 or length(out_together) = 0 or length(out_apart_again) = 0
  echo "error: no output resistance figure"
  quit 1
end
if length(pin_sin_avg) = 0 or length(pin_cos_avg) = 0 or length(out_sin_avg) = 0 or length(out_cos_avg) = 0 or length(current_sin_avg) = 0 or length(current_cos_avg) = 0
  echo "error: no signal figure"
  quit 1
end
echo "front_pd_current = $&pd_current"
echo "front_active_current = $&active_current"
echo "front_ota_current = $&ota_current"
echo "front_vcm = $&vcm_level"
echo "front_vcm_in = $&vcm_in_level"
echo "front_pin_sin = $&pin_sin_avg"
echo "front_pin_cos = $&pin_cos_avg"
echo "front_out_sin = $&out_sin_avg"
echo "front_out_cos = $&out_cos_avg"
echo "front_current_sin = $&current_sin_avg"
echo "front_current_cos = $&current_cos_avg"
echo "front_hold_step = $&hold_step"
let out_apart = (out_apart + out_apart_again) / 2
echo "front_out_apart = $&out_apart"
echo "front_out_together = $&out_together"
.endc
.end
