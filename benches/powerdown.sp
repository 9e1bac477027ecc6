CRILA power-down current of the analog supply, clock stopped
* ---------------------------------------------------------------------------
* powerdown.sp   Analog supply current and held levels with pd high
* ---------------------------------------------------------------------------
* pd never falls within the run and the clock never starts. The coupling
* capacitors start at the operating point, so the pins show where the keeper
* holds them. The run is made with dual low and again with dual high, since
* the latch follows the pin in power-down, and the analog figure is the
* larger.

.param t_wake = 1
.param period = 1m
.csparam supply = {vdd}
.include benches/macro_pins.sp

* pins coupled to a quiet source
ccplp cplp inp 100n
ccpln cpln inn 100n
rsrcp cplp 0 10k
rsrcn cpln 0 10k

* reference held low, code 7
vref  ref_source 0 0
rref  ref_source ref 1k
vcode code 0 {vdd}
rbit0 code gain0 10k
rbit1 code gain1 10k
rbit2 code gain2 10k

* quadrature reference held low, dual low for the first run
vrefq refq_source 0 0
rrefq refq_source refq 1k
vdual dual_source 0 0
rdual dual_source dual 10k

.control
set num_threads=1
save i(vdda_supply) i(vddd_supply) v(xdut.vcm_in) v(inp) v(inn)
set worst_analog = -1e9
set worst_digital = -1e9
foreach mode 0 1
  if $mode = 1
    alter vdual dc = $&supply
  end
  tran 0.1u 20u

  * A failed meas keeps the sentinel, which no real average can reach.
  let analog_avg = 1e9
  let digital_avg = 1e9
  let vcm_in_avg = 1e9
  let pins_avg = 1e9
  meas tran analog_avg avg i(vdda_supply) from=10u to=20u
  meas tran digital_avg avg i(vddd_supply) from=10u to=20u
  meas tran vcm_in_avg avg v(xdut.vcm_in) from=10u to=20u
  let pins = (v(inp) + v(inn)) / 2
  meas tran pins_avg avg pins from=10u to=20u
  if analog_avg > 1e8 or digital_avg > 1e8 or vcm_in_avg > 1e8 or pins_avg > 1e8
    echo "error: an average over the window could not be taken"
    quit 1
  end
  let mode_analog_ua = -1e6 * analog_avg
  let mode_digital_na = -1e9 * digital_avg
  let vcm_in_error_mv = 1000 * (vcm_in_avg - supply / 2)
  let pin_error_mv = 1000 * (pins_avg - supply / 2)
  if $mode = 0
    echo "analog_dual_low_ua = $&mode_analog_ua"
    echo "digital_dual_low_na = $&mode_digital_na"
    echo "vcm_in_error_dual_low_mv = $&vcm_in_error_mv"
    echo "pin_error_dual_low_mv = $&pin_error_mv"
    set vcm_in_error_low = "$&vcm_in_error_mv"
    set pin_error_low = "$&pin_error_mv"
  else
    echo "analog_dual_high_ua = $&mode_analog_ua"
    echo "digital_dual_high_na = $&mode_digital_na"
    echo "vcm_in_error_dual_high_mv = $&vcm_in_error_mv"
    echo "pin_error_dual_high_mv = $&pin_error_mv"
  end
  let previous = $worst_analog
  if mode_analog_ua > previous
    set worst_analog = "$&mode_analog_ua"
  end
  let previous = $worst_digital
  if mode_digital_na > previous
    set worst_digital = "$&mode_digital_na"
  end
end

* worse mode of the supplies; levels of the single-channel mode
let analog_ua = $worst_analog
let digital_na = $worst_digital
let vcm_in_error_mv = $vcm_in_error_low
let pin_error_mv = $pin_error_low
echo "analog_ua = $&analog_ua"
echo "digital_na = $&digital_na"
echo "vcm_in_error_mv = $&vcm_in_error_mv"
echo "pin_error_mv = $&pin_error_mv"
.endc
.end
