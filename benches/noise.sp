CRILA noise: transconductor and core densities for the input noise estimate
* ---------------------------------------------------------------------------
* noise.sp   Small-signal noise of the transconductor and the core
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the mixer is held in one state
* (reference high) and the two halves of the signal path are run apart. The
* transconductor precedes the mixer, so its noise around 1 kHz and the odd
* harmonics is what the mixer moves to DC. The core (mixer, dividers and
* TIA) follows it, so its own noise reaches the output at the frequency it
* has. The estimate combines them with the nominal code 7 gain of 87.5,
* treating the mixer as an exact multiplication by a +-1 square wave: the
* output density near DC is the gain times the transconductor's input
* density at each odd harmonic n, weighted by 8/(pi n)^2, and the weights
* beyond the seventh harmonic take its density. Switch noise and the
* mixer's charge injection are not in it.

.param ibn  = 5u

.include blocks/crila_core.sp

* ---------------------------------------------------------------------------
* Transconductor, pins driven at VDD/2
* ---------------------------------------------------------------------------
* The pins are driven straight from the sources, as in the transconductor
* bench. Through the 100 nF coupling a fallback operating point left them
* near 0 V at ff, and the coupling shorts Rb's noise at 1 kHz in any case.
* Each output is read as its current into a 16 kOhm ladder stand-in,
* through a noiseless transresistance of 1 Ohm.

vsupply_gm vdd_gm  0      {vdd}
vmid       vmid    0      {vdd/2}
vpinn      inn     vmid   0
vsig       inp     inn    dc 0 ac 1
iref       ibn_gm  0      {ibn}
ven_gm     bias_en 0      {vdd}

xgm vdd_gm 0 inp inn vmid ibn_gm bias_en outp_i outn_i drainp drainp drainn drainn
+ 0 vmid vmid crila_transconductor

vsensep outp_i loadp 0
vsensen outn_i loadn 0
xloadp  loadp vmid 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
xloadn  loadn vmid 0 sky130_fd_pr__res_high_po w=1.41 l=69.8
hsensep currentp 0 vsensep 1
hsensen currentn 0 vsensen 1

* ---------------------------------------------------------------------------
* Core at code 7, reference high, driven by a differential current
* ---------------------------------------------------------------------------

vsupply_core vdd_core 0  {vdd}
vvcm    vcm      0 {vdd/2}
iota    ibn_ota  0 5u
ven     core_en  0 {vdd}
vref    ref      0 {vdd}
vcode   code     0 {vdd}
rbit0   code gain0 10k
rbit1   code gain1 10k
rbit2   code gain2 10k
iin     inn_c    inp_c dc 0 ac 1

cpadp outp 0 10p
cpadn outn 0 10p
xcore vdd_core 0 ref inp_c inn_c outp outn outp outn gain2 gain1 gain0
+ vcm vmid ibn_ota core_en core_en crila_core

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp_c)={vdd/2} v(inn_c)={vdd/2}

.control
set num_threads=1
set sqrnoise = 0

* transconductor: output current noise, input-referred at the pins, at
* 1 kHz and its odd harmonics
noise v(currentp, currentn) vsig lin 7 1k 7k
setplot previous
let f = frequency
let in_density = inoise_spectrum
let out_density = onoise_spectrum
if length(f) <> 7 or abs(f[0] - 1k) > 1 or abs(f[6] - 7k) > 1
  echo "error: unexpected transconductor noise grid"
  quit 1
end
if in_density[0] <= 0 or out_density[0] <= 0
  echo "error: no transconductance from the pins"
  quit 1
end
* 2/Rdeg is 1 mS; far from it the transconductor is not biased
let gm_ms = 1e3 * out_density[0] / in_density[0]
if gm_ms < 0.5 or gm_ms > 2
  echo "error: transconductance $&gm_ms mS, the transconductor is not at its operating point"
  quit 1
end
echo "gm_ms = $&gm_ms"
let gm_in_1k_nv  = 1e9 * in_density[0]
let gm_in_3k_nv  = 1e9 * in_density[2]
let gm_in_5k_nv  = 1e9 * in_density[4]
let gm_in_7k_nv  = 1e9 * in_density[6]
let gm_out_1k_pa = 1e12 * out_density[0]
echo "gm_in_1k_nv = $&gm_in_1k_nv"
echo "gm_in_3k_nv = $&gm_in_3k_nv"
echo "gm_in_5k_nv = $&gm_in_5k_nv"
echo "gm_in_7k_nv = $&gm_in_7k_nv"
echo "gm_out_1k_pa = $&gm_out_1k_pa"

* folded onto DC by the mixer
let weight1 = 8 / pi^2
let weight3 = weight1 / 9
let weight5 = weight1 / 25
let weight7 = weight1 / 49
let weight_rest = 1 - weight1 - weight3 - weight5 - weight7
let folded = sqrt(weight1 * gm_in_1k_nv^2 + weight3 * gm_in_3k_nv^2
+ + weight5 * gm_in_5k_nv^2 + (weight7 + weight_rest) * gm_in_7k_nv^2)
set folded_nv = "$&folded"

* core: differential output voltage noise from 0.1 Hz, ten points a decade
noise v(outp, outn) iin dec 10 0.1 10k
setplot previous
let f = frequency
let core_out = onoise_spectrum
if abs(f[10] - 1) > 1e-3 or abs(f[20] - 10) > 1e-2 or abs(f[30] - 100) > 1e-1
  echo "error: unexpected core noise grid"
  quit 1
end
let core_out_1hz_nv   = 1e9 * core_out[10]
let core_out_10hz_nv  = 1e9 * core_out[20]
let core_out_100hz_nv = 1e9 * core_out[30]
echo "core_out_1hz_nv = $&core_out_1hz_nv"
echo "core_out_10hz_nv = $&core_out_10hz_nv"
echo "core_out_100hz_nv = $&core_out_100hz_nv"

* core noise through the off-chip 160 kOhm, 100 nF filter, 0.1 Hz to 10 kHz
let corner = 1 / (2 * pi * 160k * 100n)
let power = 0
let k = 1
while k < length(f)
  let upper = core_out[k]^2 / (1 + (f[k] / corner)^2)
  let lower = core_out[k - 1]^2 / (1 + (f[k - 1] / corner)^2)
  let power = power + (upper + lower) / 2 * (f[k] - f[k - 1])
  let k = k + 1
end
let core_filtered_uv = 1e6 * sqrt(power)
echo "core_filtered_uv = $&core_filtered_uv"

* estimate at the output, in the filter's noise bandwidth, and referred to
* the pins as a peak amplitude through 87.5 (2/pi)
let folded = $folded_nv
let bandwidth = pi / 2 * corner
let gm_filtered_uv = 87.5 * folded * 1e-3 * sqrt(bandwidth)
let output_noise_uv = sqrt(gm_filtered_uv^2 + core_filtered_uv^2)
let input_peak_uv = output_noise_uv / (87.5 * 2 / pi)
echo "gm_folded_nv = $folded_nv"
echo "gm_filtered_uv = $&gm_filtered_uv"
echo "output_noise_uv = $&output_noise_uv"
echo "input_peak_uv = $&input_peak_uv"
.endc
.end
