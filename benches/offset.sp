CRILA offset: demodulated output with the pins shorted, code 7
* ---------------------------------------------------------------------------
* offset.sp   Differential output with a shorted input
* ---------------------------------------------------------------------------

.param t_wake   = 2u
.param t_signal = 50u
.param period   = 1m
.csparam t_signal = {t_signal}
.csparam period   = {period}
.include benches/macro_pins.sp

* pins shorted, coupled to a quiet 10 kOhm source
vshort inp inn 0
ccpl   cpl inp 100n
rsrc   cpl 0 5k

* reference through the kit buffer
vsquare square 0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vbench  vbench 0 {vdd}
xbuf square 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* window marks
* The edges of this source put time points exactly on the window edges, so
* the average spans exactly whole periods.
vmark mark 0 pulse(0 1 {t_signal + 0.2*period} 1n 1n {period - 1n} {10*period})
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
save v(outp) v(outn) v(ready) v(xdut.cm_en)
tran 1u 1.3m 0 5u
let out_diff = v(outp) - v(outn)
let start = t_signal + 0.2 * period
let stop = start + period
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
meas tran out_avg avg out_diff from=$&start to=$&stop
let vout_mv = 1000 * out_avg
echo "vout_mv = $&vout_mv"
.endc
.end
