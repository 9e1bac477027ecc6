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

* quadrature reference, a quarter period later, running in both modes
vsquareq squareq 0 pulse(0 {vdd} {t_signal + period/4} 20n 20n {period/2 - 20n} {period})
xbufq squareq 0 0 vbench vbench refq sky130_fd_sc_hd__buf_2

* dual low for the first run, high for the second
vdual dual_source 0 0
rdual dual_source dual 10k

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
save i(vdda_supply) i(vddd_supply) v(ready) v(xdut.cm_en) v(xdut.cm_en_q)
let start = t_signal + 0.2 * period
let stop = start + 2 * period
foreach mode 0 1
  if $mode = 1
    alter vdual dc = $&supply
  end
  tran 1u 2.3m 0 5u
  let t_end = time[length(time) - 1]
  if stop > t_end
    echo "error: measurement window ends after the run"
    quit 1
  end

  * the macro must be awake through the whole window, both channels in dual
  let ready_least = -1
  let cm_en_least = -1
  let cm_en_q_least = -1
  meas tran ready_least min v(ready) from=$&start to=$&stop
  meas tran cm_en_least min v(xdut.cm_en) from=$&start to=$&stop
  meas tran cm_en_q_least min v(xdut.cm_en_q) from=$&start to=$&stop
  if ready_least < awake_level
    echo "error: ready low inside the measurement window"
    quit 1
  end
  if cm_en_least < awake_level
    echo "error: cm_en low inside the measurement window"
    quit 1
  end
  if $mode = 1 and cm_en_q_least < awake_level
    echo "error: cm_en_q low inside the measurement window in dual mode"
    quit 1
  end

  let analog_avg = 1
  let digital_avg = 1
  meas tran analog_avg avg i(vdda_supply) from=$&start to=$&stop
  meas tran digital_avg avg i(vddd_supply) from=$&start to=$&stop
  if analog_avg > 0 or digital_avg > 0
    echo "error: no supply current taken over the window"
    quit 1
  end
  let mode_mw = -1000 * supply * (analog_avg + digital_avg)
  let mode_analog_ua = -1e6 * analog_avg
  let mode_digital_ua = -1e6 * digital_avg
  if $mode = 0
    echo "analog_ua = $&mode_analog_ua"
    echo "digital_ua = $&mode_digital_ua"
    echo "active_mw = $&mode_mw"
  else
    echo "analog_dual_ua = $&mode_analog_ua"
    echo "digital_dual_ua = $&mode_digital_ua"
    echo "active_dual_mw = $&mode_mw"
  end
end
.endc
.end
