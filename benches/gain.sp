CRILA gain: every code against 2 (Rf/Rdeg) n/8, in phase and antiphase
* ---------------------------------------------------------------------------
* gain.sp   Demodulated gain of codes 0 to 7 and back to 0
* ---------------------------------------------------------------------------
* The code counts up from 0 to 7 and returns to 0 while the macro is awake.
* Each code lasts two 1.25 ms segments, the reference in phase and then in
* antiphase, and each segment is averaged over one whole period from 0.2 ms
* after its start. Bench sources make the counter, so the code and phase pins
* see real edges through their bench resistors.

.param t_wake   = 2u
.param t_signal = 50u
.param segment  = 1.25m
.param period   = 1m
.csparam t_signal = {t_signal}
.csparam segment  = {segment}
.csparam period   = {period}
.param vpp_pin  = 4.92m
.param vpp_src  = 4.97m
.include benches/macro_pins.sp

* differential source, 10 kOhm a side, 100 nF coupling, sine from a zero crossing
vsrcp srcp 0 sin(0 {vpp_src/4} 1k {t_signal})
vsrcn srcn 0 sin(0 {-vpp_src/4} 1k {t_signal})
rsrcp srcp cplp 10k
rsrcn srcn cpln 10k
ccplp cplp inp 100n
ccpln cpln inn 100n

* reference: square in phase with the pins, flipped every segment by an XOR
vsquare square 0 pulse(0 {vdd} {t_signal} 20n 20n {period/2 - 20n} {period})
vflip   flip   0 pulse(0 {vdd} {t_signal + segment} 20n 20n {segment - 20n} {2*segment})
vbench  vbench 0 {vdd}
xxor square flip 0 0 vbench vbench ref_raw sky130_fd_sc_hd__xor2_1
xbuf ref_raw 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2

* window marks
* The edges of this source put time points exactly on the window edges, so
* each average spans exactly one whole period.
vmark mark 0 pulse(0 1 {t_signal + 0.2*period} 1n 1n {period - 1n} {segment})
rmark mark 0 1k

* gain code, a binary count of segment pairs, through 10 kOhm
vbit0 bit0 0 pulse(0 {vdd} {t_signal + 2*segment} 20n 20n {2*segment - 20n} {4*segment})
vbit1 bit1 0 pulse(0 {vdd} {t_signal + 4*segment} 20n 20n {4*segment - 20n} {8*segment})
vbit2 bit2 0 pulse(0 {vdd} {t_signal + 8*segment} 20n 20n {8*segment - 20n} {16*segment} 1)
rbit0 bit0 gain0 10k
rbit1 bit1 gain1 10k
rbit2 bit2 gain2 10k

* single-channel mode, quadrature reference held low
vdual dual_source 0 0
rdual dual_source dual 10k
vrefq refq_source 0 0
rrefq refq_source refq 1k

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(ready) v(xdut.cm_en)
tran 1u 22.55m 0 5u
let out_diff = v(outp) - v(outn)
let pin_diff = v(inp) - v(inn)

* average of each segment over one whole period
set worst_mute = 0
let t_end = time[length(time) - 1]
let last_stop = t_signal + 18 * segment
if last_stop > t_end
  echo "error: measurement window ends after the run"
  quit 1
end
let first_start = t_signal + 0.2 * period
* the macro must be awake through the whole window
let ready_least = -1
let cm_en_least = -1
meas tran ready_least min v(ready) from=$&first_start to=$&last_stop
meas tran cm_en_least min v(xdut.cm_en) from=$&first_start to=$&last_stop
if ready_least < awake_level
  echo "error: ready low inside the measurement window"
  quit 1
end
if cm_en_least < awake_level
  echo "error: cm_en low inside the measurement window"
  quit 1
end
foreach pair 0 1 2 3 4 5 6 7 8
  let start_in = t_signal + 2 * $pair * segment + 0.2 * period
  let stop_in = start_in + period
  let start_anti = start_in + segment
  let stop_anti = start_anti + period
  unlet out_in out_anti pin_max pin_min
  meas tran out_in avg out_diff from=$&start_in to=$&stop_in
  meas tran out_anti avg out_diff from=$&start_anti to=$&stop_anti
  meas tran pin_max max pin_diff from=$&start_in to=$&stop_in
  meas tran pin_min min pin_diff from=$&start_in to=$&stop_in
  let pin_peak = (pin_max - pin_min) / 2
  if pin_peak < 1m
    echo "error: no signal at the pins"
    quit 1
  end
  let measured = (out_in - out_anti) / 2 / (2 / pi * pin_peak)
  let code = $pair
  if $pair = 8
    let code = 0
  end
  let pin_mv = 1000 * pin_peak
  echo "code $&code: pin peak $&pin_mv mV, in phase $&out_in V, antiphase $&out_anti V, gain $&measured"
  if code > 0
    let error_db = 20 * log10(measured / (12.5 * code))
    echo "error_code{$pair}_db = $&error_db"
    if code = 7
      let gain_code7 = measured
      set gain_code7 = "$&gain_code7"
    end
  else
    let mute_gain = abs(measured)
    let previous = $worst_mute
    if mute_gain > previous
      set worst_mute = "$&mute_gain"
    end
  end
end

* mute against code 7
let mute_pct = 100 * $worst_mute / $gain_code7
echo "mute_pct = $&mute_pct"
.endc
.end
