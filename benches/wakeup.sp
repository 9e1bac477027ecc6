CRILA wake-up: ready and output common mode from five starts
* ---------------------------------------------------------------------------
* wakeup.sp   Ready time and common-mode error after pd falls
* ---------------------------------------------------------------------------
* The clock runs throughout. Starts 1 to 4 wake at 2 us from the power-down
* operating point, with the off-chip filter capacitors discharged, and with
* both pins 50 mV below and 50 mV above VDD/2. Bench switches set the last
* three before pd falls and then open. Start 5 is the first power-up: every
* supply and pin driver rises from 0 V in 10 us with every capacitor empty,
* and pd stays high for the precharge time before it falls. Starts 6 to 10
* repeat them with dual high and both channels' common modes judged. The first power-ups come last, because they
* leave the supplies as ramps.

.param t_wake       = 2u
.param precharge    = 2
.param clock_cycles = 60
.csparam t_wake       = {t_wake}
.csparam clock_cycles = {clock_cycles}
.csparam precharge    = {precharge}
.csparam supply       = {vdd}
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
vsquareq squareq 0 pulse(0 {vdd} 255u 20n 20n {0.5m - 20n} 1m)
xbufq squareq 0 0 vbench vbench refq sky130_fd_sc_hd__buf_2
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* dual, low for starts 1 to 5
vdual dual_source 0 pwl(0 0 1 0)
rdual dual_source dual 10k

* start conditions
* The filter capacitors are shorted only from 0.2 us to 1.8 us. Shorted from
* the operating point on, they would also drag vcm_in and the pins down
* through Rf, the ladders and the dump keeper, which is a different start.
.model start_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
.model discharge_switch sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)
vdischarge discharge 0 pulse(0 0 1u 10n 10n 1 2)
sfiltp filtp 0 discharge 0 discharge_switch
sfiltn filtn 0 discharge 0 discharge_switch
sfiltqp filtqp 0 discharge 0 discharge_switch
sfiltqn filtqn 0 discharge 0 discharge_switch
vpinset    pinset    0 pulse(0 0 1u 10n 10n 1 2)
vpinlevel  pinlevel  0 {vdd/2 - 50m}
spinp inp pinlevel pinset 0 start_switch
spinn inn pinlevel pinset 0 start_switch

.control
set num_threads=1
save v(outp) v(outn) v(outqp) v(outqn) v(ready) v(pd) v(xdut.cm_en) v(xdut.cm_en_q)
+ v(inp) v(inn)
set worst_ready = 0
set worst_cm = 0
set worst_ready_dual = 0
set worst_cm_dual = 0
let level = supply / 2
foreach start 1 2 3 4 6 7 8 9 5 10

  * start conditions, dual high from start 6 on
  let wake_at = t_wake
  let dual_high = 0
  let condition = $start
  if $start > 5
    let dual_high = 1
    let condition = $start - 5
  end
  if $start = 6
    let pin_low = supply / 2 - 50m
    alter @vdischarge[pulse] = [ 0 0 1u 10n 10n 1 2 ]
    alter @vpinset[pulse] = [ 0 0 1u 10n 10n 1 2 ]
    alter vpinlevel dc = $&pin_low
    alter @vdual[pwl] = [ 0 $&supply 1 $&supply ]
  end
  if condition = 2
    alter @vdischarge[pulse] = [ 0 1 0.2u 10n 10n 1.6u 1 ]
  end
  if condition = 3
    alter @vdischarge[pulse] = [ 0 0 1u 10n 10n 1 2 ]
    alter @vpinset[pulse] = [ 1 0 1u 10n 10n 1 2 ]
  end
  if condition = 4
    let pin_high = supply / 2 + 50m
    alter vpinlevel dc = $&pin_high
  end
  if condition = 5
    alter @vpinset[pulse] = [ 0 0 1u 10n 10n 1 2 ]
    let wake_at = precharge
    alter @vdda_supply[pwl] = [ 0 0 10u $&supply ]
    alter @vddd_supply[pwl] = [ 0 0 10u $&supply ]
    alter @vbench[pwl] = [ 0 0 10u $&supply ]
    alter @vcode[pwl] = [ 0 0 10u $&supply ]

    * Times near 1 s lose their last digits as text, so every edge after the
    * ramp is placed by its delay alone. pd and the clock sit high until the
    * precharge time, and the clock's first rising edge comes 0.5 us after pd
    * falls, as in the other starts.
    alter @vpd_source[pulse] = [ $&supply 0 $&precharge 20n 20n 1 2 ]
    alter @vclk_source[pulse] = [ $&supply 0 $&precharge 20n 20n 480n 1u $&clock_cycles ]
    alter @vsquare[pulse] = [ 0 $&supply $&precharge 20n 20n 499.98u 1m ]
    let quarter_at = precharge + 250u
    alter @vsquareq[pulse] = [ 0 $&supply $&quarter_at 20n 20n 499.98u 1m ]
    if dual_high > 0.5
      alter @vdual[pwl] = [ 0 0 10u $&supply ]
    end
  end

  * Start 5 takes long steps while pd is high. The pd edge and the clock
  * edges are breakpoints, so the steps are short again from wake-up on.
  let stop_at = wake_at + 41u
  if condition = 5
    tran 10n $&stop_at 0 5m
  else
    tran 10n $&stop_at 0 50n
  end

  * ready time
  let window_end = wake_at + 40u
  unlet pd_fall ready_rise
  let pd_fall = -1
  let ready_rise = -1
  meas tran pd_fall when v(pd)=$&level fall=1
  if pd_fall < 0
    echo "error: start $start: pd never falls"
    quit 1
  end
  meas tran ready_rise when v(ready)=$&level rise=1 td=$&pd_fall
  if ready_rise < 0
    echo "error: start $start: ready never rises"
    quit 1
  end

  * Windows are taken on the time vector, since a time passed to meas as text
  * keeps six digits, which is 10 us at the fifth start.
  let awake_from = ready_rise + 1u
  let awake = (time ge awake_from) * (time le window_end)
  let settled = (time ge ready_rise) * (time le window_end)
  if vecmax(awake) < 0.5
    echo "error: start $start: no time point inside the window"
    quit 1
  end

  * the macro must stay awake from 1 us after ready's edge to the window's end
  let ready_least = vecmin(v(ready) + 1e9 * (1 - awake))
  let cm_en_least = vecmin(v(xdut.cm_en) + 1e9 * (1 - awake))
  if ready_least < awake_level
    echo "error: start $start: ready low again inside the window"
    quit 1
  end
  if cm_en_least < awake_level
    echo "error: start $start: cm_en low inside the window"
    quit 1
  end
  let cm_en_q_least = vecmin(v(xdut.cm_en_q) + 1e9 * (1 - awake))
  if dual_high > 0.5 and cm_en_q_least < awake_level
    echo "error: start $start: cm_en_q low inside the window"
    quit 1
  end

  * output common mode from ready to the window's end
  let common_mode = (v(outp) + v(outn)) / 2 - supply / 2
  let cm_high = vecmax(common_mode - 1e9 * (1 - settled))
  let cm_low = vecmin(common_mode + 1e9 * (1 - settled))
  let ready_us = 1e6 * (ready_rise - pd_fall)
  let cm_mv = 1000 * abs(cm_high)
  if abs(cm_low) > abs(cm_high)
    let cm_mv = 1000 * abs(cm_low)
  end
  if dual_high > 0.5
    let common_mode_q = (v(outqp) + v(outqn)) / 2 - supply / 2
    let cm_q_high = vecmax(common_mode_q - 1e9 * (1 - settled))
    let cm_q_low = vecmin(common_mode_q + 1e9 * (1 - settled))
    let cm_q_mv = 1000 * abs(cm_q_high)
    if abs(cm_q_low) > abs(cm_q_high)
      let cm_q_mv = 1000 * abs(cm_q_low)
    end
    echo "start $start: quadrature channel cm_error_mv $&cm_q_mv"
    if cm_q_mv > cm_mv
      let cm_mv = cm_q_mv
    end
  end
  echo "start $start: ready_us $&ready_us cm_error_mv $&cm_mv"

  * first start's waveforms for the datasheet's plot
  if $start = 1
    wrdata wakeup_start1.dat common_mode v(ready) v(xdut.cm_en) v(pd)
  end

  * pins at wake-up after the first power-up
  if condition = 5
    let pins = (v(inp) + v(inn)) / 2 - supply / 2
    let pins_at_wake = 1e9
    meas tran pins_at_wake find pins at=$&pd_fall
    if pins_at_wake > 1e8
      echo "error: start 5: no pin level at wake-up"
      quit 1
    end
    let precharge_pin_error_mv = 1000 * pins_at_wake
    if dual_high > 0.5
      echo "precharge_pin_error_dual_mv = $&precharge_pin_error_mv"
    else
      echo "precharge_pin_error_mv = $&precharge_pin_error_mv"
    end
  end
  if dual_high > 0.5
    let previous = $worst_ready_dual
    if ready_us > previous
      set worst_ready_dual = "$&ready_us"
    end
    let previous = $worst_cm_dual
    if cm_mv > previous
      set worst_cm_dual = "$&cm_mv"
    end
  end

  let previous = $worst_ready
  if ready_us > previous
    set worst_ready = "$&ready_us"
  end
  let previous = $worst_cm
  if cm_mv > previous
    set worst_cm = "$&cm_mv"
  end
end
echo "ready_dual_us = $worst_ready_dual"
echo "cm_error_dual_mv = $worst_cm_dual"
echo "ready_us = $worst_ready"
echo "cm_error_mv = $worst_cm"
.endc
.end
