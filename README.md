# CRILA

CRILA is a lock-in amplifier hard macro on SKY130 1.8 V devices for a
portable carbon-monoxide monitor built around a tin-dioxide sensor. It
demodulates the sensor's 1 kHz signal in the current domain, straight after
the input transconductor, so that everything before the mixer is chopped,
and gives a differential DC output with a gain of 21.9 to 38.8 dB in seven
steps (code 1 to 7; code 0 mutes). It runs from 1.62 to 1.98 V and -40 to
105 C.

The whole macro is on transistors. The core (mixer, both dividers and the
transimpedance amplifier) is drawn by one Magic script, and every bench that
instantiates the core simulates the extraction of that layout. The bias
block and the transconductor are simulated from their schematics.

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
  clk --->| (RTL)   |---> ready         | (beta     |
          |         |                   | multiplier|
          +---------+                   +-----------+
```

| Block | File | What it does |
|---|---|---|
| crila_bias | blocks/crila_bias.sp | beta-multiplier bias with start-up, vcm and vcm_in, follower keeper of vcm_in in power-down |
| crila_transconductor | blocks/crila_transconductor.sp | gm-boosted level-shifted followers over a 2 kOhm degeneration string; pins tied to vcm_in in power-down |
| crila_mixer | blocks/crila_mixer.sp | current commutator of transmission gates, make-before-break |
| crila_divider | blocks/crila_divider.sp | M-2M current ladder of NMOS-and-PMOS units, 3 bits |
| crila_ota | blocks/crila_ota.sp | folded-cascode OTA with second stage and pin-sensed CMFB |
| crila_core | blocks/crila_core.sp, scripts/draw_core.tcl | mixer, dividers, OTA, Rf strings, Cf and dump keeper; drawn |
| crila | blocks/crila.sp | the macro: wiring of the blocks, OTA drive joined to the pins |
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
ngspice 45 with XSPICE, Verilator with g++, Magic, netgen and KLayout,
Python 3, GNU make and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff` is signed
off; SIGNOFF OPEN means that everything failing is on the pending list.

```
make function     # main job: the macro woken by its sequencer at typical,
                  # printing the demodulated output and the gain
make layout       # the core's layout, build/layout/crila_core.gds
make check        # the tests: sequencer build, layout, measurement tests,
                  # signoff of the macro and of the drawn core
make crossings    # each block's shortest bench at the crossing corners,
                  # outside CI (doc/crossings.md)
```

After the supplies first come up, pd must stay high for at least 2 s. In
power-down a switch in each input half ties the pin to vcm_in, and the
keeper charges the two 100 nF coupling capacitors to within 26 mV of VDD/2
at the slow corner in that time (wakeup bench, fifth start).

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

The core bench (`benches/core.sp`, in `signoff/crila_core.toml`) drives the
drawn core alone with a differential 1 kHz current at code 7. The loops
bench instantiates the extracted core and breaks each loop between the
OTA's drive ports and the output ports. The divider and OTA benches
simulate those blocks from their schematics, with the wire loads and MIM
bottom plates of `loads/` placed beside them on their inner nets;
`tests/loads_paths.py` fails if a load lands on no net or a drawn block is
simulated from its schematic without its loads.

## Layout

`scripts/draw_core.tcl` places the kit's generated devices and wires them
by explicit coordinates, with metal2 stubs to one metal3 track per net
beside each row and a metal4 spine for every net that leaves its row. The
two dividers share one PMOS and one NMOS row in common centroid, with a
dummy at each end; the OTA's input pair and folding sources are in common
centroid, and each MIM array interleaves its p and n units. Every row has
its tap ring, and every port is labelled on metal4 in the top cell.
`scripts/plot_layout.py` draws `doc/crila_core_layout.png` from the GDS.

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

- `doc/design_review.rst`: the plan's and the first cut's review findings,
  their fixes and the bench or row that covers each.
- `doc/crossings.md`: each block's shortest bench at eight crossing corners.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built.
