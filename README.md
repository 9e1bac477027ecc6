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

The datasheet, `doc/datasheet.md`, gives every figure with its corner,
its source and the run that made it. The table below is a summary of run S
of the datasheet: `signoff run signoff/crila.toml` and `signoff run
signoff/crila_core.toml` as `make check` runs them, both SIGNOFF PASS.
"Extracted core" means the core is Magic's extraction of its layout
(capacitance only), with the bias block and the transconductor from their
schematics; signoff's own table labels these rows "on the schematic", but
its run folder holds the core as the extraction. Every row of the
specification is met at every corner.

| Row | Limit | Source | tt 27 C 1.80 V | ss -40 C 1.62 V | ff 105 C 1.98 V |
|---|---|---|---|---|---|
| worst gain error, codes 1 to 7 | +/-1 dB | extracted core | 0.025 dB | -0.067 dB | 0.024 dB |
| quadrature leak | 1 % | extracted core | 0.068 % | 0.088 % | 0.051 % |
| offset, 3 sigma of 30 samples | +/-10 mV | extracted core | -3.48 mV to +3.22 mV | - | - |
| dm loop margin | 55 deg | extracted core | 94.3 deg | 92.6 deg | 92.1 deg |
| cm loop margin | 55 deg | extracted core | 71.7 deg | 73.2 deg | 68.6 deg |
| boost loop margin | 55 deg | schematic | 88.2 deg | 91.8 deg | 84.2 deg |
| active power | 0.6 mW | extracted core | 0.368 mW | - | - |
| power-down current | 1 uA | extracted core | - | - | 0.76 uA |
| bias start-up | 5 us | schematic | 0.24 us | 0.29 us | 0.25 us |
| wake-up to ready | 20 us | extracted core | 16 us | 16 us | 16 us |
| wake-up common mode | 10 mV | extracted core | 1.5 mV | 4.3 mV | 5.3 mV |
| function (code 7, Rs 15.557 kOhm) | +/-1 dB | extracted core | 0.022 dB | -0.048 dB | -0.003 dB |
| model agreement, code 7 | 2 % | model against extracted core | 0.057 % | 0.105 % | 0.211 % |
| interferer (stretch) | 3 % | model | 0.19 % | 0.66 % | 0.16 % |
| Rs recovery (stretch) | 2 % | model | 0.28 % | 0.79 % | 0.18 % |
| core alone, code 7 | +/-1 dB | extracted core | -0.008 dB | 0.819 dB | -0.949 dB |
| sequencer bench and reset test | 0 | RTL in Icarus | 0 failures, 0 unknowns | - | - |
| sequencer on the routed netlist | 0 | gate level in Icarus | 0 failures | - | - |
| flow: route violations, setup and hold slack (5 % derate) | 0, at least 0 | OpenROAD | 0; slow 797.56 / 1.35 ns; fast 799.04 / 0.23 ns | - | - |

The wake-up time is 16 us at the first power-up start, whose long steps
while pd is high round ready's edge to the next half microsecond; the
other starts read 15.50 us. The core alone is judged against the nominal
100 kOhm of Rf, so it follows the resistor corner, and its ff figure sits
0.05 dB inside the limit. The drawn core is about 232 x 485 um (112,230
um2) with 8.06 pF of extracted wiring capacitance, and passes DRC, LVS and
the planted layout fault. Four faults are planted and caught: a divider
slip (divider_full_current), a missing via3 on every MIM top plate (LVS),
the transconductor's outputs crossed into the core in the macro's wiring
(model_agreement, about 200 %) and the synchroniser's flops cleared on the
clock instead of asynchronously (sequencer_bench, 382 failures).

The sequencer's RTL runs as logic inside ngspice (d_cosim with a Verilator
build), behind kit buffer cells on transistors at each pin and enable; see
`doc/failures.md`. It raises bias_en two cycles after pd falls, cm_en 4
cycles later and ready 10 cycles after cm_en. This departs from the 6 and
6 cycles of the architecture, because the extracted core's common-mode
loop needs the time to settle. The same RTL goes through the stock
OpenROAD flow (`scripts/flow.sh`, a command bench of the sign-off).

One item stands open in `signoff/pending`: at the four crossings at -40 C
the loops bench's operating point falls back to a transient one and
prints no figure (`doc/crossings.md`).

![Core layout](doc/crila_core_layout.png)

## Use

Tools the project needs: `signoff` (the project's sign-off command),
ngspice 45 with XSPICE, Verilator with g++, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and
KLayout, Python 3, GNU make and the SKY130 kit under `$PDK_ROOT`. The
datasheet's plots need matplotlib (`pip install matplotlib`), which CI
does not use. Only a last line of SIGNOFF PASS from `signoff` is signed
off; SIGNOFF OPEN means that everything failing is on the pending list.

```
make function     # main job: the macro woken by its sequencer at typical,
                  # printing the demodulated output and the gain
make layout       # the core's layout, build/layout/crila_core.gds
make check        # the tests: sequencer build, layout, measurement tests,
                  # signoff of the macro and of the drawn core
make crossings    # each block's shortest bench at the crossing corners,
                  # outside CI (doc/crossings.md)
make flow         # the sequencer through the OpenROAD flow, alone
```

The datasheet's plots are remade from a whole sign-off run and five
function runs at Rs of 9.683, 12.5, 15.557, 20 and 24.89 kOhm:

```
signoff sim signoff/crila.toml function --corner tt_27C_1v80 --at rs=15.557k --out build/datasheet/rs_15.557k
python3 scripts/plot_datasheet.py --spec build/signoff/crila/spec --rs-runs build/datasheet/rs_*k --out doc
python3 scripts/plot_layout.py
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

The model bench (`benches/model.sh`) runs the extracted core and the
front end (bias block and transconductor) as block runs, writes the
model's parameters from them, runs the whole macro on the function bench's
stimulus and then the real-number model (`rtl/crila_model.sv`) in Icarus
on the same stimulus; `tests/model_figures.py` tests its arithmetic. The
sequencer bench (`benches/sequencer.sh`) runs the self-checking testbench
and the reset test in Icarus, and `scripts/flow.sh` runs the stock
OpenROAD flow and the same testbench on its final netlist;
`tests/sequencer.sh` tests both on broken copies of the RTL and of the
flow's reports. The noise bench (`benches/noise.sp`) gives the densities
of the datasheet's input noise estimate; no row reads it, so signoff runs
it only by `signoff sim`.

## Layout

`scripts/draw_core.tcl` places the kit's generated devices and wires them
by explicit coordinates, with metal2 stubs to one metal3 track per net
beside each row and a metal4 spine for every net that leaves its row. The
two dividers share one PMOS and one NMOS row in common centroid, with a
dummy at each end; the OTA's input pair and folding sources are in common
centroid, and each MIM array interleaves its p and n units. Every row has
its tap ring, and every port is labelled on metal4 in the top cell.
`scripts/plot_layout.py` draws `doc/crila_core_layout.png` from the GDS.

Wall time of each bench at each corner in run S, one ngspice thread a run,
with signoff running its runs side by side on an 8-core machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| gain | 98 s | 72 s | 89 s |
| quadrature | 53 s | 59 s | 56 s |
| offset (30 samples, tt only) | 17 to 30 s each | - | - |
| loops | 158 s | 30 s | 171 s |
| power (tt only) | 20 s | - | - |
| powerdown (ff only) | - | - | 2 s |
| startup | 3 s | 3 s | 2 s |
| wakeup | 95 s | 94 s | 88 s |
| function | 26 s | 28 s | 24 s |
| model | 32 s | 34 s | 33 s |
| divider | under 1 s | 1 s | under 1 s |
| transconductor | 4 s | 4 s | 5 s |
| sequencer (one run) | under 1 s | - | - |
| flow (one run) | 59 s | - | - |

The two sign-off runs, followed by three noise runs, took 7 min 18 s of
wall time; the macro's faults check took 71 s of it.

## Records

- `doc/datasheet.md`: the datasheet, with its plots in `doc/`.
- `doc/design_review.rst`: the plan's and the first cut's review findings,
  their fixes and the bench or row that covers each.
- `doc/crossings.md`: each block's shortest bench at eight crossing corners.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built.
