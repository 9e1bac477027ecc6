CRILA wake-up: ready and output common mode from three starts
* ---------------------------------------------------------------------------
* wakeup.sp   Ready time and common-mode error after pd falls
* ---------------------------------------------------------------------------
* The clock runs throughout. The three starts are the power-down operating
* point, the off-chip filter capacitors discharged, and both pins 50 mV below
* VDD/2. Bench switches set the last two before pd falls and then open.

.param t_wake = 2u
.param clock_cycles = 60
.csparam t_wake = {t_wake}
.csparam supply = {vdd}
.include benches/macro_pins.sp

* pins coupled to a quiet 10 kOhm source
ccplp cplp inp 100n
ccpln cpln inn 100n
rsrcp cplp 0 10k
rsrcn cpln 0 10k

* reference running, code 7
vsquare square 0 pulse(0 {vdd} 5u 20n 20n {0.5m - 20n} 1m)
vbench  vbench 0 {vdd}
xbuf square 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* start conditions, released at 1 us
.model start_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
vdischarge discharge 0 pulse(0 0 1u 10n 10n 1 2)
sfiltp filtp 0 discharge 0 start_switch
sfiltn filtn 0 discharge 0 start_switch
vpinlow    pinlow    0 pulse(0 0 1u 10n 10n 1 2)
vpinlevel  pinlevel  0 {vdd/2 - 50m}
spinp inp pinlevel pinlow 0 start_switch
spinn inn pinlevel pinlow 0 start_switch

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(pd) v(xdut.cm_en)
set worst_ready = 0
set worst_cm = 0
foreach start 1 2 3
  if $start = 2
    alter @vdischarge[pulse] = [ 1 0 1u 10n 10n 1 2 ]
  end
  if $start = 3
    alter @vdischarge[pulse] = [ 0 0 1u 10n 10n 1 2 ]
    alter @vpinlow[pulse] = [ 1 0 1u 10n 10n 1 2 ]
  end
  tran 10n 43u 0 50n
  let level = supply / 2
  let window_end = t_wake + 40u
  unlet pd_fall ready_rise cm_high cm_low
  let ready_rise = -1
  meas tran pd_fall when v(pd)=$&level fall=1
  meas tran ready_rise when v(ready)=$&level rise=1
  if ready_rise < 0
    echo "error: start $start: ready never rises"
    quit 1
  end
  * the macro must stay awake from just after ready's edge to the window's end
  let awake_from = ready_rise + 0.1u
  let ready_least = -1
  let cm_en_least = -1
  meas tran ready_least min v(ready) from=$&awake_from to=$&window_end
  meas tran cm_en_least min v(xdut.cm_en) from=$&awake_from to=$&window_end
  if ready_least < awake_level
    echo "error: start $start: ready low again inside the window"
    quit 1
  end
  if cm_en_least < awake_level
    echo "error: start $start: cm_en low inside the window"
    quit 1
  end
  let common_mode = (v(outp) + v(outn)) / 2 - supply / 2
  meas tran cm_high max common_mode from=$&ready_rise to=$&window_end
  meas tran cm_low min common_mode from=$&ready_rise to=$&window_end
  let ready_us = 1e6 * (ready_rise - pd_fall)
  let cm_mv = 1000 * abs(cm_high)
  if abs(cm_low) > abs(cm_high)
    let cm_mv = 1000 * abs(cm_low)
  end
  echo "start $start: ready_us $&ready_us cm_error_mv $&cm_mv"
  let previous = $worst_ready
  if ready_us > previous
    set worst_ready = "$&ready_us"
  end
  let previous = $worst_cm
  if cm_mv > previous
    set worst_cm = "$&cm_mv"
  end
end
echo "ready_us = $worst_ready"
echo "cm_error_mv = $worst_cm"
.endc
.end
