CRILA quadrature: leakage of a 90 degree input at code 7
* ---------------------------------------------------------------------------
* quadrature.sp   Demodulated output at 0, 90, 180 and 270 degrees
* ---------------------------------------------------------------------------
* The first run puts the reference in phase and then in antiphase and
* measures the phase of the fundamental at the pins over the first window.
* The second run delays the reference by a quarter period from that phase, so
* the coupling network's lead is not counted as leakage of the macro. A zero
* crossing would not do, because the network's lead builds up as a cosine
* term and a slow offset that cancel at the crossings.

.param t_wake   = 2u
.param t_signal = 50u
.param segment  = 1.25m
.param period   = 1m
.param vpp_src  = 4.97m
.csparam t_signal = {t_signal}
.csparam segment  = {segment}
.csparam period   = {period}
.csparam supply   = {vdd}
.include benches/macro_pins.sp

* differential source, 10 kOhm a side, 100 nF coupling, sine from a zero crossing
vsrcp srcp 0 sin(0 {vpp_src/4} 1k {t_signal})
vsrcn srcn 0 sin(0 {-vpp_src/4} 1k {t_signal})
rsrcp srcp cplp 10k
rsrcn srcn cpln 10k
ccplp cplp inp 100n
ccpln cpln inn 100n

* reference square, flipped to antiphase for the second segment
vsquare square 0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vflip   flip   0 pulse(0 {vdd} {t_signal + segment} 20n 20n {segment} {4*segment})
vbench  vbench 0 {vdd}
xxor square flip 0 0 vbench vbench ref_raw sky130_fd_sc_hd__xor2_1
xbuf ref_raw 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* window marks
* The edges of this source put time points exactly on the window edges, so
* each average spans exactly one whole period.
vmark mark 0 pulse(0 1 {t_signal + 0.2*period} 1n 1n {period - 1n} {segment})
rmark mark 0 1k

* code 7
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* single-channel mode, quadrature reference held low
vdual dual_source 0 0
rdual dual_source dual 10k
vrefq refq_source 0 0
rrefq refq_source refq 1k

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(ready) v(xdut.cm_en)
let start_in = t_signal + 0.2 * period
let stop_in = start_in + period
let start_anti = start_in + segment
let stop_anti = start_anti + period

* in phase and antiphase
tran 1u 2.55m 0 5u
let out_diff = v(outp) - v(outn)
let pin_diff = v(inp) - v(inn)
let t_end = time[length(time) - 1]
if stop_anti > t_end
  echo "error: measurement window ends after the run"
  quit 1
end
* the macro must be awake through the whole window
let ready_least = -1
let cm_en_least = -1
meas tran ready_least min v(ready) from=$&start_in to=$&stop_anti
meas tran cm_en_least min v(xdut.cm_en) from=$&start_in to=$&stop_anti
if ready_least < awake_level
  echo "error: ready low inside the measurement window"
  quit 1
end
if cm_en_least < awake_level
  echo "error: cm_en low inside the measurement window"
  quit 1
end
meas tran out_0 avg out_diff from=$&start_in to=$&stop_in
meas tran out_180 avg out_diff from=$&start_anti to=$&stop_anti
let omega = 2 * pi / period
let sine_part = pin_diff * sin(omega * (time - t_signal))
let cosine_part = pin_diff * cos(omega * (time - t_signal))
meas tran pin_sine integ sine_part from=$&start_in to=$&stop_in
meas tran pin_cosine integ cosine_part from=$&start_in to=$&stop_in
let lead = atan(pin_cosine / pin_sine) / omega
let lead_deg = 360 * lead / period
echo "pin_lead_deg = $&lead_deg"
set out_0 = "$&out_0"
set out_180 = "$&out_180"

* 90 and 270 degrees from the measured pin phase
let quarter = t_signal + period / 4 - lead
let high = period / 2 - 20n
alter @vsquare[pulse] = [ 0 $&supply $&quarter 20n 20n $&high $&period ]
tran 1u 2.55m 0 5u
let out_diff = v(outp) - v(outn)
let pin_diff = v(inp) - v(inn)
let t_end = time[length(time) - 1]
if stop_anti > t_end
  echo "error: measurement window ends after the run"
  quit 1
end
* the macro must be awake through the whole window
let ready_least = -1
let cm_en_least = -1
meas tran ready_least min v(ready) from=$&start_in to=$&stop_anti
meas tran cm_en_least min v(xdut.cm_en) from=$&start_in to=$&stop_anti
if ready_least < awake_level
  echo "error: ready low inside the measurement window"
  quit 1
end
if cm_en_least < awake_level
  echo "error: cm_en low inside the measurement window"
  quit 1
end
meas tran out_90 avg out_diff from=$&start_in to=$&stop_in
meas tran out_270 avg out_diff from=$&start_anti to=$&stop_anti

let out_0 = $out_0
let out_180 = $out_180
let leak_pct = 100 * abs(out_90 - out_270) / abs(out_0 - out_180)
let in_phase_mv = 1000 * (out_0 - out_180) / 2
let quadrature_mv = 1000 * (out_90 - out_270) / 2
echo "in_phase_mv = $&in_phase_mv"
echo "quadrature_mv = $&quadrature_mv"
echo "leak_pct = $&leak_pct"
.endc
.end
