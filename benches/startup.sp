CRILA bias: start-up, references and power-down current
* ---------------------------------------------------------------------------
* startup.sp   Bias start-up from a supply ramp and from bias_en
* ---------------------------------------------------------------------------
* The supply ramps from 0 in 10 us with bias_en following it, the block is
* powered down at 30 us and enabled again at 50 us. The consumers' diodes are
* fed from their own supply so that vdda carries the block's current alone.

.param ramp_end  = 10u
.param pd_start  = 30u
.param en_start  = 50u

* supplies
vsupply vdda 0 pwl(0 0 {ramp_end} {vdd})
vload   vddl 0 pwl(0 0 {ramp_end} {vdd})

* bias_en follows the supply, then low from pd_start to en_start (20 ns edges, 1 kOhm)
venable enable_src 0 pwl(0 0 {ramp_end} {vdd} {pd_start} {vdd} {pd_start+20n} 0
+                        {en_start} 0 {en_start+20n} {vdd})
renable enable_src bias_en 1k

* consumer diodes with ammeters
xlgm   gm_load  gm_load  vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlota  ota_load ota_load vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
vmgm   gm_load  ibn_gm  0
vmota  ota_load ibn_ota 0

* reference loads (CMFB gates, input-bias network)
cvcm   vcm    0 100f
cvcmin vcm_in 0 200f

xdut vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota crila_bias

* Gear integration: trapezoidal ringing on the diode nodes shows up in the
* ammeter currents.
.options method=gear

.control
set num_threads=1
save i(vmota) i(vmgm) i(vsupply) v(vcm) v(vcm_in) v(vdda)
tran 5n 70u 0 20n

let ramp_done = 0.9 * 10u
let en_start  = 50u

* settled values
meas tran iota_a   find i(vmota) at=29.9u
meas tran iota_b   find i(vmota) at=69.9u
meas tran igm      find i(vmgm)  at=69.9u

* The settling time is the last sample outside the 5 % band, so a run that is
* already settled gives zero and no measure can fail.
* (a) supply ramp, counted from the supply reaching 90 %
let error_a  = abs(i(vmota) - iota_a) / iota_a
let outside  = (error_a gt 0.05) * (time ge ramp_done) * (time le 29.9u)
let settle_a = max(0, vecmax(outside * time) - ramp_done)

* (b) bias_en edge
let error_b  = abs(i(vmota) - iota_b) / iota_b
let outside  = (error_b gt 0.05) * (time ge en_start) * (time le 69.9u)
let settle_b = max(0, vecmax(outside * time) - en_start)

let bias_settle_us = 1e6 * max(settle_a, settle_b)
let settle_a_us = 1e6 * settle_a
let settle_b_us = 1e6 * settle_b

* references awake, averaged over the last 4 us before power-down
meas tran vcm_avg    avg v(vcm)    from=26u to=29.9u
meas tran vcm_in_avg avg v(vcm_in) from=26u to=29.9u
meas tran vdd_avg    avg v(vdda)   from=26u to=29.9u
meas tran isupply    avg i(vsupply) from=26u to=29.9u
let vcm_err_mv    = 1000 * (vcm_avg - 0.5 * vdd_avg)
let vcm_in_err_mv = 1000 * (vcm_in_avg - 0.5 * vdd_avg)
let supply_ua     = -1e6 * isupply
let ibn_ota_ua    = 1e6 * iota_b
let ibn_gm_ua     = 1e6 * igm

* power-down, averaged over the last 5 us of it
meas tran ipd        avg i(vsupply) from=44.9u to=49.9u
meas tran vcm_in_pd  avg v(vcm_in)  from=44.9u to=49.9u
meas tran iota_pd    avg i(vmota)   from=44.9u to=49.9u
let pd_current_na = -1e9 * ipd
let keeper_err_mv = 1000 * (vcm_in_pd - 0.5 * vdd_avg)
let ibn_pd_na     = 1e9 * iota_pd

echo "bias_settle_us = $&bias_settle_us"
echo "settle_ramp_us = $&settle_a_us"
echo "settle_enable_us = $&settle_b_us"
echo "ibn_ota_ua = $&ibn_ota_ua"
echo "ibn_gm_ua = $&ibn_gm_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcm_in_err_mv = $&vcm_in_err_mv"
echo "supply_ua = $&supply_ua"
echo "pd_current_na = $&pd_current_na"
echo "keeper_err_mv = $&keeper_err_mv"
echo "ibn_pd_na = $&ibn_pd_na"
.endc
.end
