CRILA dual-phase mode: both channels against the gain equation and the input phase
* ---------------------------------------------------------------------------
* dual.sp   Quadrature channel, amplitude and phase recovery
* ---------------------------------------------------------------------------
* The input keeps its frequency and steps its amplitude and phase at each
* 1.25 ms segment, and every figure averages the outputs over one whole
* period from 0.2 ms into its segment. The phase of the input is measured at
* the pins in every segment, so the coupling network's lead does not count
* against the macro. Each channel's shorted-input output at the same code is
* subtracted before any ratio is taken.
*
*   segment  0     1     2      3     4     5      6     7
*   input    0 deg off   off    90    30    120    off   90
*   code     7     7     7      7     7     7      1     1
*
* The first run wakes the macro with dual high and drops the pin at segment 2.
* The second wakes it with dual low, with refq running, raises the pin at
* segment 2 and stops after it. The latch holds dual from the wake-up, so
* neither change may move an output.

.param t_wake   = 2u
.param t_signal = 50u
.param segment  = 1.25m
.param period   = 1m
.param vpp_src  = 3.636m
.csparam t_signal = {t_signal}
.csparam segment  = {segment}
.csparam period   = {period}
.csparam supply   = {vdd}
.include benches/macro_pins.sp

* differential source, 10 kOhm a side, 100 nF coupling, 3.6 mVpp at the pins
* The bench source steps amplitude and phase at the segment edges, and each
* window starts 0.2 ms later.
vamplitude amplitude 0 pwl(0 1 {t_signal + segment} 1 {t_signal + segment + 1n} 0
+ {t_signal + 3*segment} 0 {t_signal + 3*segment + 1n} 1
+ {t_signal + 6*segment} 1 {t_signal + 6*segment + 1n} 0
+ {t_signal + 7*segment} 0 {t_signal + 7*segment + 1n} 1)
vphase phase 0 pwl(0 0 {t_signal + 3*segment} 0 {t_signal + 3*segment + 1n} 90
+ {t_signal + 4*segment} 90 {t_signal + 4*segment + 1n} 30
+ {t_signal + 5*segment} 30 {t_signal + 5*segment + 1n} 120
+ {t_signal + 6*segment} 120 {t_signal + 6*segment + 1n} 90)
bsrcp srcp 0 v = time > t_signal ? v(amplitude) * vpp_src / 4
+ * sin(2 * pi * 1k * (time - t_signal) - pi / 180 * v(phase)) : 0
bsrcn srcn 0 v = -v(srcp)
rsrcp srcp cplp 10k
rsrcn srcn cpln 10k
ccplp cplp inp 100n
ccpln cpln inn 100n

* references through kit buffers, refq a quarter period after ref
vsquare  square  0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vsquareq squareq 0 pulse(0 {vdd} {t_signal + period/4} 20n 20n {period/2 - 20n} {period})
vbench   vbench  0 {vdd}
xbuf  square  0 0 vbench vbench ref  sky130_fd_sc_hd__buf_2
xbufq squareq 0 0 vbench vbench refq sky130_fd_sc_hd__buf_2

* window marks
* The edges of this source put time points exactly on the window edges, so
* each average spans exactly one whole period.
vmark mark 0 pulse(0 1 {t_signal + 0.2*period} 1n 1n {period - 1n} {segment})
rmark mark 0 1k

* code 7, then code 1 from segment 6, through 10 kOhm
vhigh high 0 {vdd}
vupper upper 0 pwl(0 {vdd} {t_signal + 6*segment} {vdd} {t_signal + 6*segment + 20n} 0)
rbit0 high  gain0 10k
rbit1 upper gain1 10k
rbit2 upper gain2 10k

* dual through 10 kOhm, high for the first run and dropped at segment 2
vdual dual_source 0 pwl(0 {vdd} {t_signal + 2*segment} {vdd} {t_signal + 2*segment + 20n} 0)
rdual dual_source dual 10k

.control
set num_threads=1
save v(outp) v(outn) v(outqp) v(outqn) v(inp) v(inn) v(ready) v(xdut.cm_en)
+ v(xdut.cm_en_q)

* Per-segment results live in the constants plot, made before the first
* analysis, so that both runs' plots can write them.
let out_i = vector(8) * 0
let out_q = vector(8) * 0
let pin_peak = vector(8) * 0
let pin_lag = vector(8) * 0
let out_i_low = vector(3) * 0
let out_q_low = vector(3) * 0
let pin_peak_low = vector(3) * 0
let pin_lag_low = vector(3) * 0
let moved = vector(2) * 0
let omega = 2 * pi / period

foreach mode 1 0
  if $mode = 0
    let stop_at = t_signal + 3 * segment + 0.05m
    let low_at = t_signal + 2 * segment
    let rise_end = low_at + 20n
    alter @vdual[pwl] = [ 0 0 $&low_at 0 $&rise_end $&supply ]
    let segments = 3
  else
    let stop_at = t_signal + 8 * segment + 0.05m
    let segments = 8
  end
  * Steps of at most 1 us keep a whole-period average of a product with a
  * square within 0.05 % on exact stand-ins; 5 us steps gave 0.3 % at 120 deg.
  tran 1u $&stop_at 0 1u
  let t_end = time[length(time) - 1]
  let last_stop = t_signal + (segments - 1) * segment + 1.2 * period
  if last_stop > t_end
    echo "error: measurement window ends after the run"
    quit 1
  end

  * the macro must be awake through the whole window, both channels in dual
  let first_start = t_signal + 0.2 * period
  let ready_least = -1
  let cm_en_least = -1
  let cm_en_q_least = -1
  meas tran ready_least min v(ready) from=$&first_start to=$&last_stop
  meas tran cm_en_least min v(xdut.cm_en) from=$&first_start to=$&last_stop
  meas tran cm_en_q_least min v(xdut.cm_en_q) from=$&first_start to=$&last_stop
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

  * whole-period averages and the pin's fundamental in each segment
  let out_diff = v(outp) - v(outn)
  let out_diff_q = v(outqp) - v(outqn)
  let pin_diff = v(inp) - v(inn)
  let sine_part = pin_diff * sin(omega * (time - t_signal))
  let cosine_part = pin_diff * cos(omega * (time - t_signal))
  let k = 0
  while k < segments
    let start = t_signal + k * segment + 0.2 * period
    let stop = start + period
    let average_i = 1e9
    let average_q = 1e9
    let pin_sine = 1e9
    let pin_cosine = 1e9
    meas tran average_i avg out_diff from=$&start to=$&stop
    meas tran average_q avg out_diff_q from=$&start to=$&stop
    meas tran pin_sine integ sine_part from=$&start to=$&stop
    meas tran pin_cosine integ cosine_part from=$&start to=$&stop
    if average_i > 1e8 or average_q > 1e8 or pin_sine > 1e8 or pin_cosine > 1e8
      echo "error: no average over segment $&k"
      quit 1
    end

    * pin = A sin(omega t - lag): the sine part integrates to A T/2 cos(lag)
    * and the cosine part to -A T/2 sin(lag)
    let peak = 2 / period * sqrt(pin_sine^2 + pin_cosine^2)
    let lag = 0
    if peak > 0.1m
      if abs(pin_sine) > abs(pin_cosine)
        let lag = 180 / pi * atan(-pin_cosine / pin_sine)
        if pin_sine < 0
          let lag = lag + 180
        end
      else
        let lag = 90 - 180 / pi * atan(-pin_sine / pin_cosine)
        if pin_cosine > 0
          let lag = lag + 180
        end
      end
      if lag > 180
        let lag = lag - 360
      end
    end
    if $mode = 1
      let out_i[k] = average_i
      let out_q[k] = average_q
      let pin_peak[k] = peak
      let pin_lag[k] = lag
    else
      let out_i_low[k] = average_i
      let out_q_low[k] = average_q
      let pin_peak_low[k] = peak
      let pin_lag_low[k] = lag
    end
    let k = k + 1
  end

  * single-ended move of every output across the change of the dual pin
  let move = 0
  foreach output outp outn outqp outqn
    let before = 1e9
    let after = 1e9
    let start = t_signal + segment + 0.2 * period
    let stop = start + period
    meas tran before avg v($output) from=$&start to=$&stop
    let start = start + segment
    let stop = stop + segment
    meas tran after avg v($output) from=$&start to=$&stop
    if before > 1e8 or after > 1e8
      echo "error: no average of $output across the change of dual"
      quit 1
    end
    if abs(after - before) > move
      let move = abs(after - before)
    end
  end
  let moved[$mode] = move
end

* input in each segment: a shorted-input segment must be quiet and a driven
* one must carry the signal
foreach k 0 3 4 5 7
  if pin_peak[$k] < 1m
    echo "error: no signal at the pins in segment $k"
    quit 1
  end
end
if pin_peak[1] > 0.1m or pin_peak[6] > 0.1m or pin_peak_low[1] > 0.1m
  echo "error: signal at the pins in a shorted-input segment"
  quit 1
end
if pin_peak_low[0] < 1m
  echo "error: no signal at the pins in the single-channel run"
  quit 1
end

* offsets subtracted, code 7 from segment 1 and code 1 from segment 6
let x_0 = out_i[0] - out_i[1]
let y_0 = out_q[0] - out_q[1]
let y_90 = out_q[3] - out_q[1]
let x_30 = out_i[4] - out_i[1]
let y_30 = out_q[4] - out_q[1]
let x_120 = out_i[5] - out_i[1]
let y_120 = out_q[5] - out_q[1]
let y_90_code1 = out_q[7] - out_q[6]
let x_0_low = out_i_low[0] - out_i_low[1]

* gains against the measured pin phase; a ratio at or below 1e-5, or of the
* wrong sign, reads as -100 dB
let average_factor = 2 / pi
let gain_i7 = x_0 / (average_factor * pin_peak[0] * cos(pi / 180 * pin_lag[0]))
let gain_i7_low = x_0_low / (average_factor * pin_peak_low[0] * cos(pi / 180 * pin_lag_low[0]))
let gain_q7 = y_90 / (average_factor * pin_peak[3] * sin(pi / 180 * pin_lag[3]))
let gain_q1 = y_90_code1 / (average_factor * pin_peak[7] * sin(pi / 180 * pin_lag[7]))
let ratio_q7 = gain_q7 / 87.5
let ratio_q1 = gain_q1 / 12.5
let ratio_match = gain_q7 / gain_i7
let ratio_mode = gain_i7 / gain_i7_low
if ratio_q7 < 1e-5
  let ratio_q7 = 1e-5
end
if ratio_q1 < 1e-5
  let ratio_q1 = 1e-5
end
if ratio_match < 1e-5
  let ratio_match = 1e-5
end
if ratio_mode < 1e-5
  let ratio_mode = 1e-5
end
let q_error_code1_db = 20 * log10(ratio_q1)
let q_error_code7_db = 20 * log10(ratio_q7)
let channel_match_db = 20 * log10(ratio_match)
let i_mode_shift_db = 20 * log10(ratio_mode)

* Q output for an input in phase with ref: with Y = Gq A (sin(lag) + e cos(lag)),
* e is what the Q channel takes of the in-phase component
let expected_y_0 = gain_q7 * average_factor * pin_peak[0]
if abs(expected_y_0) < 1e-12
  let q_leak_pct = 1e6
else
  let q_leak_pct = 100 * abs((y_0 / expected_y_0 - sin(pi / 180 * pin_lag[0])) / cos(pi / 180 * pin_lag[0]))
end

* amplitude and phase at 30 and 120 degrees against the in-phase reading of
* segment 0, scaled to each segment's pin amplitude
set worst_amplitude = 0
set worst_phase = 0
foreach angle 30 120
  if $angle = 30
    let x = x_30
    let y = y_30
    let peak = pin_peak[4]
    let lag = pin_lag[4]
  else
    let x = x_120
    let y = y_120
    let peak = pin_peak[5]
    let lag = pin_lag[5]
  end
  let reference = x_0 * peak / pin_peak[0]
  let amplitude_pct = 1e6
  if abs(reference) > 1e-12
    let amplitude_pct = 100 * (sqrt(x^2 + y^2) / reference - 1)
  end
  let angle_deg = 0
  if abs(x) > abs(y)
    let angle_deg = 180 / pi * atan(y / x)
    if x < 0
      let angle_deg = angle_deg + 180
    end
  else
    let angle_deg = 90 - 180 / pi * atan(x / y)
    if y < 0
      let angle_deg = angle_deg - 180
    end
  end
  let phase_deg = angle_deg - lag
  if phase_deg > 180
    let phase_deg = phase_deg - 360
  end
  if phase_deg < -180
    let phase_deg = phase_deg + 360
  end
  echo "at $angle deg: pin lag $&lag deg, X $&x V, Y $&y V, amplitude $&amplitude_pct %, phase $&phase_deg deg"
  let previous = $worst_amplitude
  if abs(amplitude_pct) > abs(previous)
    set worst_amplitude = "$&amplitude_pct"
  end
  let previous = $worst_phase
  if abs(phase_deg) > abs(previous)
    set worst_phase = "$&phase_deg"
  end
end
let amplitude_error_pct = $worst_amplitude
let phase_error_deg = $worst_phase

* larger move of either run
let mode_change_mv = 1000 * vecmax(moved)

let offset_i_mv = 1000 * out_i[1]
let offset_q_mv = 1000 * out_q[1]
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "gain_i7 = $&gain_i7"
echo "gain_q7 = $&gain_q7"
echo "q_error_code1_db = $&q_error_code1_db"
echo "q_error_code7_db = $&q_error_code7_db"
echo "q_leak_pct = $&q_leak_pct"
echo "channel_match_db = $&channel_match_db"
echo "amplitude_error_pct = $&amplitude_error_pct"
echo "phase_error_deg = $&phase_error_deg"
echo "i_mode_shift_db = $&i_mode_shift_db"
echo "mode_change_mv = $&mode_change_mv"
.endc
.end
