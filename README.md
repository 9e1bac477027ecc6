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
on 2026-12-22 (the run that `make check` makes); the three loop rows are
from `signoff sim signoff/crila.toml loops` at each corner after the loops
bench got its operating-point guesses. Unmet rows stand in
`signoff/pending` with their figures.

| Row | Limit | tt 27 C 1.80 V | ss -40 C 1.62 V | ff 105 C 1.98 V |
|---|---|---|---|---|
| gain error, code 1 | +/-1 dB | 0.017 dB | -0.064 dB | -0.118 dB |
| gain error, code 7 | +/-1 dB | 0.019 dB | -0.045 dB | -0.098 dB |
| mute (code 0 / code 7) | 1 % | 1.7e-7 % | 2.5e-7 % | 1.6e-7 % |
| quadrature leak | 1 % | 0.065 % | 0.068 % | 0.054 % |
| offset, 3 sigma of 30 samples | +/-10 mV | **-17.7 mV (unmet)** | - | - |
| dm loop margin | 55 deg | 89.1 deg | 86.3 deg | 88.3 deg |
| cm loop margin | 55 deg | 59.5 deg | 59.8 deg | 58.0 deg |
| boost loop margin | 55 deg | 89.0 deg | 92.2 deg | 85.5 deg |
| active power | 0.6 mW | 0.366 mW | - | - |
| power-down current | 1 uA | - | - | 0.75 uA |
| bias start-up | 5 us | 0.24 us | 0.29 us | 0.25 us |
| wake-up to ready | 20 us | 14.5 us | 13.5 us | **one start has no ready (unmet)** |
| wake-up common mode | 10 mV | 2.7 mV | 8.6 mV | rejected with ready |
| function (code 7, Rs 15.557 kOhm) | +/-1 dB | 0.023 dB | **no ready (unmet)**; gain error -0.045 dB | -0.277 dB |
| divider at +/-3.2 uA (project row) | 2 % | 0.22 % | 0.99 % | 0.10 % |
| transconductor PMOS headroom (project row) | 50 mV | 494 mV | 214 mV | 779 mV |
| transconductor M1 headroom (project row) | 50 mV | 138 mV | 170 mV | 102 mV |

The sequencer's kit flops on transistors counted wrongly under ngspice's
coarse time steps, so in every macro bench the sequencer's RTL runs as
logic inside ngspice (d_cosim with a Verilator build), behind kit buffer
cells on transistors at each pin and enable; see `doc/failures.md`. Its
timing is to be signed off by the OpenROAD flow. The real-number model, the sequencer's own bench and the OpenROAD flow are
not built yet.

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
wake-up. `tests/measurements.py` runs each bench's own measurement on
behavioural stand-ins with known answers (`tests/cases/`).

Time of each bench at each corner, schematic, one ngspice thread
(signoff run of 2026-12-22):

| Bench | tt | ss | ff |
|---|---|---|---|
| gain | 59 s | 56 s | 60 s |
| quadrature | 31 s | 30 s | 33 s |
| offset (30 samples, tt only) | 11 s each | - | - |
| loops | 56 s | 49 s | 35 s |
| power (tt only) | 9 s | - | - |
| powerdown (ff only) | - | - | 2 s |
| startup | 1 s | 1 s | 1 s |
| wakeup | 24 s | 24 s | 26 s |
| function | 10 s | 10 s | 12 s |
| divider | under 1 s | under 1 s | under 1 s |
| transconductor | 3 s | 3 s | 3 s |

The whole `signoff run` takes about 2.5 minutes on this machine's cores.

## Records

- `doc/design_review.rst`: the plan review's findings, their fixes and the
  bench or row that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built.
