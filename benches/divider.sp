CRILA divider: division ratio per code at full ladder current
* ---------------------------------------------------------------------------
* divider.sp   M-2M ladder ratio against n/8 at 3.2 uA peak
* ---------------------------------------------------------------------------
* The input carries the 6.4 mVpp interferer (1.6 uA peak) and a 3-sigma
* transconductor offset (1.2 uA) plus margin, both ways. Out and dump are held
* at VDD/2, as the TIA and the dump keeper hold them.

.param ipeak = 3.2u

vsupply vdda 0 {vdd}
vout    out  0 {vdd/2}
vdump   dump 0 {vdd/2}
iin     0    in 0
vg2     g2   0 0
vg1     g1   0 0
vg0     g0   0 0
rg2     g2   gain2 10k
rg1     g1   gain1 10k
rg0     g0   gain0 10k

xdut vdda 0 in out dump gain2 gain1 gain0 crila_divider

* wire loads of the schematic
.include loads/crila_divider.sp
xdut_loads 0 in xdut.n1 xdut.n0 xdut.t0 xdut.xleg2.tap xdut.xleg1.tap
+ xdut.xleg0.tap xdut.b2 xdut.b2_n xdut.b1 xdut.b1_n xdut.b0 xdut.b0_n
+ crila_divider_loads

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"
set worst = 0
set worst_code = 0

* sweep each code over +/- ipeak
foreach code 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor(($code - 4 * bit2) / 2)
  let bit0 = $code - 4 * bit2 - 2 * bit1
  let level = bit2 * $supply
  alter vg2 dc = $&level
  let level = bit1 * $supply
  alter vg1 dc = $&level
  let level = bit0 * $supply
  alter vg0 dc = $&level
  dc iin -3.2u 3.2u 0.4u
  let isweep = -3.2u + 0.4u * vector(17)
  let ratio = i(vout) / (isweep + 1e-15)
  let error = 100 * (ratio * 8 / $code - 1)
  let low_end = error[0]
  let high_end = error[16]
  let high = abs(low_end)
  if abs(high_end) > high
    let high = abs(high_end)
  end
  echo "error_code{$code}_pct = $&high"
  let previous = $worst
  if high > previous
    set worst = "$&high"
    set worst_code = $code
  end
end

echo "worst_error_pct = $worst"
echo "worst_code = $worst_code"
.endc
.end
