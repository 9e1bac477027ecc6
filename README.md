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

All figures are from `signoff run signoff/crila.toml` and `signoff run
signoff/crila_core.toml` on 2026-12-23, the run that `make check` makes in a
clean clone (exit 0, 4 min 28 s). The source column says what was
simulated. "Extracted core" means the core is Magic's extraction of its
layout (capacitance only), with the bias block and the transconductor from
their schematics; signoff's own table labels these rows "on the schematic",
but its run folder holds the core as the extraction. Every transistor row
is met at every corner. The rows still open (the model, the sequencer's
own bench and the OpenROAD flow) stand in `signoff/pending`.

| Row | Limit | Source | tt 27 C 1.80 V | ss -40 C 1.62 V | ff 105 C 1.98 V |
|---|---|---|---|---|---|
| gain error, code 1 | +/-1 dB | extracted core | 0.016 dB | -0.067 dB | 0.011 dB |
| gain error, code 7 | +/-1 dB | extracted core | 0.022 dB | -0.048 dB | 0.013 dB |
| mute (code 0 / code 7) | 1 % | extracted core | 1.4e-7 % | 2.6e-7 % | 6.9e-8 % |
| quadrature leak | 1 % | extracted core | 0.068 % | 0.088 % | 0.053 % |
| offset, 3 sigma of 30 samples | +/-10 mV | extracted core | -2.81 mV to +3.05 mV | - | - |
| dm loop margin | 55 deg | extracted core | 94.3 deg | 92.6 deg | 92.1 deg |
| cm loop margin | 55 deg | extracted core | 61.3 deg | 62.6 deg | 58.7 deg |
| boost loop margin | 55 deg | schematic | 88.2 deg | 91.8 deg | 84.2 deg |
| active power | 0.6 mW | extracted core | 0.366 mW | - | - |
| power-down current | 1 uA | extracted core | - | - | 0.76 uA |
| bias start-up | 5 us | schematic | 0.24 us | 0.29 us | 0.25 us |
| wake-up to ready | 20 us | extracted core | 14 us | 14 us | 14 us |
| wake-up common mode | 10 mV | extracted core | 0.8 mV | 6.0 mV | 3.1 mV |
| function (code 7, Rs 15.557 kOhm) | +/-1 dB | extracted core | 0.022 dB | -0.048 dB | -0.004 dB |
| core alone, code 7 | +/-1 dB | extracted core | -0.008 dB | 0.819 dB | -0.949 dB |
| divider at +/-3.2 uA (project row) | 2 % | schematic | 0.22 % | 0.99 % | 0.10 % |
| transconductor PMOS headroom (project row) | 50 mV | schematic | 494 mV | 214 mV | 779 mV |
| transconductor M1 headroom (project row) | 50 mV | schematic | 138 mV | 170 mV | 102 mV |

The wake-up time is 14 us at the fifth start, whose long steps while pd is
high round ready's edge to the next half microsecond; the other starts read
13.50 us. The core alone is judged against the nominal 100 kOhm of Rf, so
it follows the resistor corner (high at ss, low at ff), and its ff figure
sits 0.05 dB inside the limit. The drawn core is 232 x 476 um (110,543
um2) with 7.77 pF of extracted wiring capacitance, and passes DRC, LVS and
the planted layout fault (a missing via3 on every MIM top plate, caught by
LVS). The planted divider fault is caught by divider_full_current.

The sequencer's RTL runs as logic inside ngspice (d_cosim with a Verilator
build), behind kit buffer cells on transistors at each pin and enable; see
`doc/failures.md`. It raises bias_en two cycles after pd falls, cm_en 4
cycles later and ready 8 cycles after cm_en. Its timing is to be signed off
by the OpenROAD flow. The real-number model, the sequencer's own bench and
the OpenROAD flow are not built yet.

![Core layout](doc/crila_core_layout.png)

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
in that time at the slow corner and 13 mV at the fast corner (wakeup bench,
fifth start, clean-clone run with the extracted core).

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

Wall time of each bench at each corner, one ngspice thread a run (the
clean-clone run above, with signoff running its runs side by side on an
8-core machine):

| Bench | tt | ss | ff |
|---|---|---|---|
| gain | 61 s | 62 s | 59 s |
| quadrature | 32 s | 36 s | 31 s |
| offset (30 samples, tt only) | 13 to 17 s each | - | - |
| loops | 136 s | 23 s | 33 s |
| power (tt only) | 16 s | - | - |
| powerdown (ff only) | - | - | 2 s |
| startup | 2 s | 2 s | 3 s |
| wakeup | 92 s | 71 s | 67 s |
| function | 15 s | 20 s | 16 s |
| divider | 1 s | under 1 s | 1 s |
| transconductor | 3 s | 4 s | 4 s |

The macro's spec check took 231 s of the run; the core's configuration,
with its DRC, LVS, extraction, core bench and layout fault, about 45 s.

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
