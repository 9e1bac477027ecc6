# CRILA

CRILA is a lock-in amplifier hard macro on SKY130 1.8 V devices for a
portable carbon-monoxide monitor built around a tin-dioxide sensor. It
demodulates the sensor's 1 kHz signal in the current domain, straight after
the input transconductor, so that everything before the mixer is chopped,
and gives a differential DC output with a gain of 21.9 to 38.8 dB in seven
steps (code 1 to 7; code 0 mutes). It runs from 1.62 to 1.98 V and -40 to
105 C.

This is the first cut of the whole macro on transistors. No block is drawn
yet; every figure below comes from the schematic.

## Block diagram

```
            vcm_in (1 MOhm per pin)           ref (1 kHz)      gain2..0
               |                                  |               |
 inp ---->+---------------+  outp_i  +-------+  mixp  +-----------+---+  tiap  +-----------+
          | transconductor|--------->| mixer |------->| M-2M divider |------->|           |--> outp
 inn ---->| gm = 1/2 kOhm |--------->|       |------->| M-2M divider |------->|  TIA OTA  |--> outn
          +---------------+  outn_i  +-------+  mixn  +-----------+---+  tian  |  Rf 100k  |
               ^ ibn_gm                                   dump -> 200 kOhm     +-----------+
               |                                               to vcm_in            ^ vcm, ibn_ota
          +---------+  bias_en, cm_en   +-----------+                               |
  pd ---->|sequencer|------------------>|   bias    |-------------------------------+
  clk --->| (kit    |---> ready         | (beta     |
          |  cells) |                   | multiplier|
          +---------+                   +-----------+
```

| Block | File | What it does |
|---|---|---|
| crila_bias | blocks/crila_bias.sp | beta-multiplier bias with start-up, vcm and vcm_in, 100 nA keeper in power-down |
| crila_transconductor | blocks/crila_transconductor.sp | gm-boosted level-shifted followers over a 2 kOhm degeneration string |
| crila_mixer | blocks/crila_mixer.sp | current commutator of transmission gates, make-before-break |
| crila_divider | blocks/crila_divider.sp | M-2M current ladder of NMOS-and-PMOS units, 3 bits |
| crila_ota | blocks/crila_ota.sp | folded-cascode OTA with second stage and pin-sensed CMFB |
| crila_core, crila | blocks/crila_core.sp, blocks/crila.sp | the levels above: feedback strings, keeper, wiring |
| crila_sequencer | rtl/crila_sequencer.sv, blocks/crila_sequencer.sp | wake-up sequencer; in simulation its RTL runs through d_cosim and Verilator behind kit buffer cells |

## Results

All figures are from the schematic, run by `signoff run signoff/crila.toml`
on 2026-12-22 (the run that `make check` makes, in a clean clone). Every
transistor row is met at every corner; the rows still open (the model, the
sequencer's own bench and the OpenROAD flow) stand in `signoff/pending`.

| Row | Limit | tt 27 C 1.80 V | ss -40 C 1.62 V | ff 105 C 1.98 V |
|---|---|---|---|---|
| gain error, code 1 | +/-1 dB | 0.017 dB | -0.064 dB | -0.118 dB |
| gain error, code 7 | +/-1 dB | 0.017 dB | -0.050 dB | -0.102 dB |
| mute (code 0 / code 7) | 1 % | 1.7e-7 % | 2.5e-7 % | 1.6e-7 % |
| quadrature leak | 1 % | 0.065 % | 0.069 % | 0.053 % |
| offset, 3 sigma of 30 samples | +/-10 mV | -5.86 mV to +5.64 mV | - | - |
| dm loop margin | 55 deg | 89.1 deg | 86.3 deg | 88.3 deg |
| cm loop margin | 55 deg | 59.5 deg | 59.8 deg | 58.0 deg |
| boost loop margin | 55 deg | 89.0 deg | 92.2 deg | 85.5 deg |
| active power | 0.6 mW | 0.366 mW | - | - |
| power-down current | 1 uA | - | - | 0.75 uA |
| bias start-up | 5 us | 0.24 us | 0.29 us | 0.25 us |
| wake-up to ready | 20 us | 13.50 us | 13.50 us | 13.50 us |
| wake-up common mode | 10 mV | 2.1 mV | 5.2 mV | 3.0 mV |
| function (code 7, Rs 15.557 kOhm) | +/-1 dB | 0.023 dB | -0.044 dB | -0.277 dB |
| divider at +/-3.2 uA (project row) | 2 % | 0.22 % | 0.99 % | 0.10 % |
| transconductor PMOS headroom (project row) | 50 mV | 494 mV | 214 mV | 779 mV |
| transconductor M1 headroom (project row) | 50 mV | 138 mV | 170 mV | 102 mV |

The sequencer's kit flops on transistors counted wrongly under ngspice's
coarse time steps, so in every macro bench the sequencer's RTL runs as
logic inside ngspice (d_cosim with a Verilator build), behind kit buffer
cells on transistors at each pin and enable; see `doc/failures.md`. Its
timing is to be signed off by the OpenROAD flow. The real-number model, the
sequencer's own bench and the OpenROAD flow are not built yet.

## Use

Tools the project needs: `signoff` (the project's sign-off command),
ngspice 45 with XSPICE, Verilator with g++, Python 3, GNU make and the SKY130
kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff` is signed
off; SIGNOFF OPEN means that everything failing is on the pending list.

```
make function     # main job: the macro woken by its sequencer at typical,
                  # printing the demodulated output and the gain
make check        # the tests: sequencer build, measurement tests, signoff
```

`.ci/run` installs what it uses and calls `make check`.

## Benches

Plain ngspice decks in `benches/`, each printing the figures that its rows
judge. `benches/macro_pins.sp` holds the pin table's supplies, pd, clock and
output loads; every macro bench starts from the power-down operating point
and wakes through the sequencer, with the clock stopped 18 cycles after
wake-up. A macro bench quits with an error, and prints no figure, if ready
or the internal cm_en is below half the supply anywhere in its measurement
window. `tests/measurements.py` runs each bench's own measurement on
behavioural stand-ins with known answers (`tests/cases/`), among them a
macro that never wakes and one whose ready or cm_en falls inside a window.

Wall time of each bench at each corner, schematic, one ngspice thread a
run (signoff run of 2026-12-22 in a clean clone, with signoff running its
runs side by side on an 8-core machine; the whole `.ci/run` took 1 min 54 s):

| Bench | tt | ss | ff |
|---|---|---|---|
| gain | 29 s | 34 s | 32 s |
| quadrature | 19 s | 22 s | 19 s |
| offset (30 samples, tt only) | 7 to 9 s each | - | - |
| loops | 56 s | 42 s | 41 s |
| power (tt only) | 8 s | - | - |
| powerdown (ff only) | - | - | 1 s |
| startup | under 1 s | 1 s | 1 s |
| wakeup | 27 s | 25 s | 22 s |
| function | 9 s | 12 s | 9 s |
| divider | under 1 s | under 1 s | 1 s |
| transconductor | 3 s | 3 s | 3 s |

Its spec check took 103 s of that.

## Records

- `doc/design_review.rst`: the plan review's findings, their fixes and the
  bench or row that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built.
