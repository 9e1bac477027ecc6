CRILA power-down current of the analog supply, clock stopped
* ---------------------------------------------------------------------------
* powerdown.sp   Analog supply current and held levels with pd high
* ---------------------------------------------------------------------------
* pd never falls within the run and the clock never starts. The coupling
* capacitors start at the operating point, so the pins show where the keeper
* holds them.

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

.control
set num_threads=1
save i(vdda_supply) i(vddd_supply) v(xdut.vcm_in) v(inp) v(inn)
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

let analog_ua = -1e6 * analog_avg
let digital_na = -1e9 * digital_avg
let vcm_in_error_mv = 1000 * (vcm_in_avg - supply / 2)
let pin_error_mv = 1000 * (pins_avg - supply / 2)
echo "analog_ua = $&analog_ua"
echo "digital_na = $&digital_na"
echo "vcm_in_error_mv = $&vcm_in_error_mv"
echo "pin_error_mv = $&pin_error_mv"
.endc
.end
