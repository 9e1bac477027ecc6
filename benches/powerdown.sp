CRILA power-down current of the analog supply, clock stopped
* ---------------------------------------------------------------------------
* powerdown.sp   Analog supply current with pd high
* ---------------------------------------------------------------------------
* pd never falls within the run and the clock never starts.

.param t_wake = 1
.param period = 1m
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
save i(vdda_supply) i(vddd_supply)
tran 0.1u 20u
meas tran analog_avg avg i(vdda_supply) from=10u to=20u
meas tran digital_avg avg i(vddd_supply) from=10u to=20u
let analog_ua = -1e6 * analog_avg
let digital_na = -1e9 * digital_avg
echo "analog_ua = $&analog_ua"
echo "digital_na = $&digital_na"
.endc
.end
