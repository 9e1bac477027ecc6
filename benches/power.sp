CRILA active power: both supplies, awake, reference and signal running
* ---------------------------------------------------------------------------
* power.sp   Active power over whole reference periods
* ---------------------------------------------------------------------------

.param t_wake   = 2u
.param t_signal = 50u
.param period   = 1m
.param vpp_src  = 4.97m
.csparam t_signal = {t_signal}
.csparam period   = {period}
.csparam supply   = {vdd}
.include benches/macro_pins.sp

* differential source, 10 kOhm a side, 100 nF coupling
vsrcp srcp 0 sin(0 {vpp_src/4} 1k {t_signal})
vsrcn srcn 0 sin(0 {-vpp_src/4} 1k {t_signal})
rsrcp srcp cplp 10k
rsrcn srcn cpln 10k
ccplp cplp inp 100n
ccpln cpln inn 100n

* reference through the kit buffer
vsquare square 0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vbench  vbench 0 {vdd}
xbuf square 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* window marks
* The edges of this source put time points exactly on the window edges, so
* the average spans exactly whole periods.
vmark mark 0 pulse(0 1 {t_signal + 0.2*period} 1n 1n {2*period - 1n} {10*period})
rmark mark 0 1k

* code 7
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

.control
set num_threads=1
save i(vdda_supply) i(vddd_supply) v(ready) v(xdut.cm_en)
tran 1u 2.3m 0 5u
let start = t_signal + 0.2 * period
let stop = start + 2 * period
let t_end = time[length(time) - 1]
if stop > t_end
  echo "error: measurement window ends after the run"
  quit 1
end
* the macro must be awake through the whole window
let ready_least = -1
let cm_en_least = -1
meas tran ready_least min v(ready) from=$&start to=$&stop
meas tran cm_en_least min v(xdut.cm_en) from=$&start to=$&stop
if ready_least < awake_level
  echo "error: ready low inside the measurement window"
  quit 1
end
if cm_en_least < awake_level
  echo "error: cm_en low inside the measurement window"
  quit 1
end
meas tran analog_avg avg i(vdda_supply) from=$&start to=$&stop
meas tran digital_avg avg i(vddd_supply) from=$&start to=$&stop
let active_mw = -1000 * supply * (analog_avg + digital_avg)
let analog_ua = -1e6 * analog_avg
let digital_ua = -1e6 * digital_avg
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "active_mw = $&active_mw"
.endc
.end
