CRILA model agreement: whole macro on the function bench's stimulus
* ---------------------------------------------------------------------------
* model_macro.sp   Whole macro on the sensor bench at code 7
* ---------------------------------------------------------------------------
* The stimulus and windows are those of the function bench: Rs 15.557 kOhm
* in the 15 mVpp, 51 kOhm divider through 100 nF, woken by the sequencer,
* the reference in phase for the first segment and in antiphase for the
* second, each averaged over one whole period.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param t_wake   = 2u
.param t_signal = 50u
.param segment  = 1.25m
.param period   = 1m
.param rs       = 15.557k
.param vpp_exc  = 15m
.csparam t_signal = {t_signal}
.csparam segment  = {segment}
.csparam period   = {period}
.include benches/macro_pins.sp

* sensor divider
vexcp excp 0 sin(0 {vpp_exc/4} 1k {t_signal})
vexcn excn 0 sin(0 {-vpp_exc/4} 1k {t_signal})
rtopp excp sensp 25.5k
rtopn excn sensn 25.5k
rsensor sensp sensn {rs}
ccplp sensp inp 100n
ccpln sensn inn 100n

* reference, flipped to antiphase for the second segment
vsquare square 0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vflip   flip   0 pulse(0 {vdd} {t_signal + segment} 20n 20n {segment} {4*segment})
vbench  vbench 0 {vdd}
xxor square flip 0 0 vbench vbench ref_raw sky130_fd_sc_hd__xor2_1
xbuf ref_raw 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* window marks, so each average spans exactly one whole period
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
tran 1u 2.55m 0 5u
let out_diff = v(outp) - v(outn)
let pin_diff = v(inp) - v(inn)

let t_end = time[length(time) - 1]
let start_in = t_signal + 0.2 * period
let stop_in = start_in + period
let start_anti = start_in + segment
let stop_anti = start_anti + period
if stop_anti > t_end
  echo "error: measurement window ends after the run"
  quit 1
end

* awake through the whole window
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

let out_in = 0
let out_anti = 0
let pin_max = 0
let pin_min = 0
unlet out_in out_anti pin_max pin_min
meas tran out_in avg out_diff from=$&start_in to=$&stop_in
meas tran out_anti avg out_diff from=$&start_anti to=$&stop_anti
meas tran pin_max max pin_diff from=$&start_in to=$&stop_in
meas tran pin_min min pin_diff from=$&start_in to=$&stop_in
if length(out_in) = 0 or length(out_anti) = 0 or length(pin_max) = 0 or length(pin_min) = 0
  echo "error: no average"
  quit 1
end
let pin_peak = (pin_max - pin_min) / 2
echo "macro_in = $&out_in"
echo "macro_anti = $&out_anti"
echo "macro_pin_peak = $&pin_peak"
.endc
.end
