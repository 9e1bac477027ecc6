* ---------------------------------------------------------------------------
* startup_body.sp   Bias start-up stimulus, consumers and measurement
* ---------------------------------------------------------------------------
* The supply ramps from 0 in 10 us with bias_en and bias_en_q following it,
* the block is powered down at 30 us and enabled again at 50 us, and the Q
* sink alone is switched off at 72 us. Both OTA sinks run in the start-up
* windows, the heavier case. Each output feeds the input devices of the block
* it biases, on their own supply so that vdda carries the bias block's
* current alone.

.param ramp_end  = 10u
.param pd_start  = 30u
.param en_start  = 50u
.param q_off     = 72u

* Band of ibn_ota that the design holds at every corner and crossing: 3.5 uA
* at ss, -40 C, 1.62 V to 7.4 uA at ff, 105 C, 1.98 V, with margin.
.param band_low  = 3.0u
.param band_high = 8.5u
.csparam band_low  = {band_low}
.csparam band_high = {band_high}

* supplies
vsupply vdda 0 pwl(0 0 {ramp_end} {vdd})
vload   vddl 0 pwl(0 0 {ramp_end} {vdd})

* bias_en follows the supply, then low from pd_start to en_start (20 ns edges, 1 kOhm)
venable enable_src 0 pwl(0 0 {ramp_end} {vdd} {pd_start} {vdd} {pd_start+20n} 0
+                        {en_start} 0 {en_start+20n} {vdd})
renable enable_src bias_en 1k

* bias_en_q as bias_en, then low from q_off
venq enable_q_src 0 pwl(0 0 {ramp_end} {vdd} {pd_start} {vdd} {pd_start+20n} 0
+                       {en_start} 0 {en_start+20n} {vdd} {q_off} {vdd} {q_off+20n} 0)
renq enable_q_src bias_en_q 1k

xdut vdda 0 bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q crila_bias

* ---------------------------------------------------------------------------
* Transconductor bias input on ibn_gm
* ---------------------------------------------------------------------------
* Its diode pair and power-down clamp as drawn in the transconductor. The
* twenty 20/10 gates that copy the diode (the sink reference, each half's
* cascode gate, PMOS sources and DC sources) are lumped by width, drains to
* ground, so the node carries their full gate capacitance.
vmgm   gm_load ibn_gm 0
xgmd1  gm_load gm_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmd2  gm_load gm_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmm   0 gm_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=401.5 l=10
+ ad=116.4 as=116.4 pd=803.6 ps=803.6
xgmoff gm_load bias_en vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* OTA bias input on ibn_ota
* ---------------------------------------------------------------------------
* Its diode pair and clamp, and its eleven 6/20 mirror gates lumped by width.
vmota  ota_load ibn_ota 0
xotad1 ota_load ota_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xotad2 ota_load ota_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xotam  0 ota_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=66 l=20
+ ad=19.14 as=19.14 pd=132.58 ps=132.58
xotaoff ota_load bias_en vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Q core's OTA bias input on ibn_ota_q
* ---------------------------------------------------------------------------
* The same as the I core's, with its clamp on bias_en_q.
vmotaq otaq_load ibn_ota_q 0
xotaqd1 otaq_load otaq_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xotaqd2 otaq_load otaq_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xotaqm  0 otaq_load vddl vddl sky130_fd_pr__pfet_01v8_lvt w=66 l=20
+ ad=19.14 as=19.14 pd=132.58 ps=132.58
xotaqoff otaq_load bias_en_q vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* CMFB gates on vcm
* ---------------------------------------------------------------------------
* The pair's reference gate and both cascode gates of the OTA's error
* amplifier, channels at ground.
xcmb   0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcca   0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xccb   0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* vcm_in loads
* ---------------------------------------------------------------------------
* The pins' 1 MOhm strings end on the 100 nF coupling capacitors, charged to
* VDD/2 as after the power-down time, and the core's 200 kOhm dump keeper on
* the dump node's ladder capacitance. The transconductor's eight cascode
* replica gates (16/3) are lumped by width.
xrbp   pin_p vcm_in 0 sky130_fd_pr__res_high_po w=0.35 l=1030
xrbn   pin_n vcm_in 0 sky130_fd_pr__res_high_po w=0.35 l=1030
ccp    pin_p 0 100n
ccn    pin_n 0 100n
xrdump dump vcm_in 0 sky130_fd_pr__res_high_po w=0.35 l=215
cdump  dump 0 2p
xrep   0 vcm_in 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=3
+ ad=37.12 as=37.12 pd=256.58 ps=256.58
.ic v(pin_p)={vdd/2} v(pin_n)={vdd/2} v(dump)={vdd/2}

* Gear integration: trapezoidal ringing on the diode nodes shows up in the
* ammeter currents.
.options method=gear

.control
set num_threads=1
save i(vmota) i(vmotaq) i(vmgm) i(vsupply) v(vcm) v(vcm_in) v(vdda)
tran 5n 80u 0 20n

let ramp_done = 0.9 * 10u
let en_start  = 50u

* settled values
* A failed meas keeps the sentinel, which lies outside the band.
let iota_a  = -1
let iota_b  = -1
let iotaq_a = -1
let iotaq_b = -1
let igm_a   = -1
let igm     = -1
meas tran iota_a   find i(vmota)  at=29.9u
meas tran iota_b   find i(vmota)  at=69.9u
meas tran iotaq_a  find i(vmotaq) at=29.9u
meas tran iotaq_b  find i(vmotaq) at=69.9u
meas tran igm_a    find i(vmgm)   at=29.9u
meas tran igm      find i(vmgm)   at=69.9u

* every output within its band at the end of both windows
let band_low_ua  = 1e6 * band_low
let band_high_ua = 1e6 * band_high
echo "band_low_ua = $&band_low_ua"
echo "band_high_ua = $&band_high_ua"
let least = min(min(min(iota_a, iota_b), min(igm_a, igm)), min(iotaq_a, iotaq_b))
let most  = max(max(max(iota_a, iota_b), max(igm_a, igm)), max(iotaq_a, iotaq_b))
if least < band_low or most > band_high
  let least_ua = 1e6 * least
  let most_ua = 1e6 * most
  echo "error: bias current $&least_ua to $&most_ua uA, outside $&band_low_ua to $&band_high_ua uA"
  quit 1
end

* The settling time is the last sample outside the 5 % band, so a run that is
* already settled gives zero and no measure can fail. Zero from the supply
* ramp is a real reading: the current is within 5 % of final by the time the
* supply reaches 90 %, because the core runs long before then.
* Each window takes the later of the two OTA sinks.
* (a) supply ramp, counted from the supply reaching 90 %
let error_a  = max(abs(i(vmota) - iota_a) / iota_a, abs(i(vmotaq) - iotaq_a) / iotaq_a)
let outside  = (error_a gt 0.05) * (time ge ramp_done) * (time le 29.9u)
let settle_a = max(0, vecmax(outside * time) - ramp_done)

* (b) bias_en edge
let error_b  = max(abs(i(vmota) - iota_b) / iota_b, abs(i(vmotaq) - iotaq_b) / iotaq_b)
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
let ibn_ota_ramp_ua = 1e6 * iota_a
let ibn_ota_ua    = 1e6 * iota_b
let ibn_ota_q_ua  = 1e6 * iotaq_b
let sink_match_pct = 100 * (iotaq_b / iota_b - 1)
let ibn_gm_ua     = 1e6 * igm

* power-down, averaged over the last 5 us of it
* vcm_in is not judged here. The keeper runs on a few nA and needs 0.14 to
* 0.36 ms after the supply ramp to start, longer than this run, so its level
* in power-down is taken from the powerdown bench's operating point.
meas tran ipd        avg i(vsupply) from=44.9u to=49.9u
meas tran iota_pd    avg i(vmota)   from=44.9u to=49.9u
let iotaq_pd = 1
meas tran iotaq_pd   avg i(vmotaq)  from=44.9u to=49.9u
let pd_current_na = -1e9 * ipd
let ibn_pd_na     = 1e9 * iota_pd
let ibn_q_pd_na   = 1e9 * iotaq_pd

* Q sink off with the block awake, averaged over the last 5 us of the run
let iotaq_off  = 1
let iota_q_off = 1
meas tran iotaq_off  avg i(vmotaq)  from=74.9u to=79.9u
meas tran iota_q_off find i(vmota)  at=79.9u
if iotaq_off eq 1 or iota_q_off eq 1 or iotaq_pd eq 1
  echo "error: no reading of the Q sink off or in power-down"
  quit 1
end
let ibn_q_off_na  = 1e9 * iotaq_off
let ibn_ota_q_off_ua = 1e6 * iota_q_off

echo "bias_settle_us = $&bias_settle_us"
echo "settle_ramp_us = $&settle_a_us"
echo "settle_enable_us = $&settle_b_us"
echo "ibn_ota_ramp_ua = $&ibn_ota_ramp_ua"
echo "ibn_ota_ua = $&ibn_ota_ua"
echo "ibn_ota_q_ua = $&ibn_ota_q_ua"
echo "sink_match_pct = $&sink_match_pct"
echo "ibn_gm_ua = $&ibn_gm_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcm_in_err_mv = $&vcm_in_err_mv"
echo "supply_ua = $&supply_ua"
echo "pd_current_na = $&pd_current_na"
echo "ibn_pd_na = $&ibn_pd_na"
echo "ibn_q_pd_na = $&ibn_q_pd_na"
echo "ibn_q_off_na = $&ibn_q_off_na"
echo "ibn_ota_with_q_off_ua = $&ibn_ota_q_off_ua"
.endc
