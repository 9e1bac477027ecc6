# CRILA

CRILA is a lock-in amplifier hard macro on SKY130 1.8 V devices for a
portable carbon-monoxide monitor built around a tin-dioxide sensor. It
demodulates the sensor's 1 kHz signal in the current domain, straight after
the input transconductor, so that everything before the mixer is chopped,
and gives a differential DC output with a gain of 21.9 to 38.8 dB in seven
steps (code 1 to 7; code 0 mutes). It runs from 1.62 to 1.98 V and -40 to
105 C. With its dual pin high a second core demodulates the same input
against a quadrature reference, so the macro gives both the in-phase and
the quadrature component of the sensor's response, and the amplitude and
phase follow whatever the phase of the sensor and its coupling.

The whole macro is on transistors, and every analog block is drawn: the
bias block, the transconductor and the core (mixer, both dividers and the
transimpedance amplifier) each have their own Magic script, and every bench
that instantiates them simulates Magic's capacitance-only extraction of
their layouts. The divider and OTA block benches simulate those blocks'
schematics with estimated wire loads.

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
| crila_bias | blocks/crila_bias.sp, scripts/draw_bias.tcl | beta-multiplier bias with start-up, vcm and vcm_in, follower keeper of vcm_in in power-down, a switched sink for the Q core's OTA; drawn |
| crila_transconductor | blocks/crila_transconductor.sp, scripts/draw_transconductor.tcl | gm-boosted level-shifted followers over a 2 kOhm degeneration string, with an I and a Q pair of output copies, the Q pair enabled by bias_en_q; pins tied to vcm_in in power-down; follower drains and level-shift gates as separate ports; drawn |
| crila_mixer | blocks/crila_mixer.sp | current commutator of transmission gates, make-before-break |
| crila_divider | blocks/crila_divider.sp | M-2M current ladder of NMOS-and-PMOS units, 3 bits |
| crila_ota | blocks/crila_ota.sp | folded-cascode OTA with second stage and pin-sensed CMFB |
| crila_core | blocks/crila_core.sp, scripts/draw_core.tcl | mixer, dividers, OTA, Rf strings, Cf and dump keeper; drawn |
| crila | blocks/crila.sp | the macro: wiring of the blocks, the in-phase core on ref and the quadrature core on refq, OTA drive joined to the pins |
| crila_sequencer | rtl/crila_sequencer.sv, blocks/crila_sequencer.sp | wake-up sequencer and the dual latch, gating the Q enables and gain bits; in simulation its RTL runs through d_cosim and Verilator behind kit buffer cells |

## Results

The datasheet, `doc/datasheet.md`, gives every figure with its corner,
its source and the run that made it. The table below summarises run S of
the datasheet: `signoff run` on each of the four configurations as `make
check` runs them (the macro, the core, the transconductor and the bias
block), each SIGNOFF PASS. "Extracted" means the bias block, the
transconductor and the core are Magic's capacitance-only extractions of
their layouts; signoff's table words the macro's rows "met" whatever it
simulated, but its run folders hold the three extractions, both cores
included. Every row of the specification is met at every corner, judged
with dual low and the quadrature hardware present, and every row of the
dual-phase mode is met too.

| Row | Limit | Source | tt 27 C 1.80 V | ss -40 C 1.62 V | ff 105 C 1.98 V |
|---|---|---|---|---|---|
| worst gain error, codes 1 to 7 | +/-1 dB | extracted | 0.025 dB | -0.068 dB | 0.036 dB |
| quadrature leak | 1 % | extracted | 0.126 % | 0.169 % | 0.096 % |
| offset, 3 sigma of 30 samples | +/-10 mV | extracted | -2.83 mV to +3.25 mV | - | - |
| dm loop margin | 55 deg | extracted | 93.8 deg | 92.4 deg | 91.8 deg |
| cm loop margin | 55 deg | extracted | 73.0 deg | 74.6 deg | 70.2 deg |
| boost loop margin, worse mode | 55 deg | extracted | 91.3 deg | 93.6 deg | 89.3 deg |
| active power | 0.6 mW | extracted | 0.367 mW | - | - |
| power-down current, worse mode | 1 uA | extracted | - | - | 0.18 uA |
| bias start-up | 5 us | extracted | 0.74 us | 1.16 us | 0.46 us |
| wake-up to ready | 20 us | extracted | 16 us | 16 us | 16 us |
| wake-up common mode, both modes, no mismatch | 10 mV | extracted | 1.4 mV | 5.1 mV | 5.3 mV |
| function (code 7, Rs 15.557 kOhm) | +/-1 dB | extracted | 0.021 dB | -0.049 dB | 0.022 dB |
| model agreement, code 7 | 2 % | model against extracted | 0.103 % | 0.071 % | 0.029 % |
| interferer (stretch) | 3 % | model | 0.13 % | 0.64 % | 0.27 % |
| Rs recovery (stretch) | 2 % | model | 0.21 % | 0.75 % | 0.34 % |
| core alone, code 7 | +/-1 dB | extracted | -0.017 dB | 0.791 dB | -0.956 dB |
| core against its own Rf (project) | +/-0.2 dB | extracted | -0.009 dB | -0.027 dB | -0.008 dB |
| drawn transconductor, boost loop, worse mode | 55 deg | extracted | 91.2 deg | 94.1 deg | 89.2 deg |
| drawn bias block, start-up | 5 us | extracted | 0.74 us | 1.16 us | 0.46 us |
| sequencer bench and reset test | 0 | RTL in Icarus | 0 failures, 0 unknowns | - | - |
| sequencer on the routed netlist | 0 | gate level in Icarus | 0 failures | - | - |
| flow: route violations, setup and hold slack (5 % derate) | 0, at least 0 | OpenROAD | 0; slow 598.5 / 1.33 ns; fast 599.3 / 0.25 ns | - | - |
| dual: Q gain error, codes 1 and 7 (project) | +/-1 dB | extracted | 0.021 dB | -0.064 dB | 0.022 dB |
| dual: Q leak of an in-phase input (project) | 1 % | extracted | 0.126 % | 0.177 % | 0.095 % |
| dual: Q gain against I gain (project) | +/-0.1 dB | extracted | 0.0001 dB | 0.0002 dB | 0.0004 dB |
| dual: amplitude at 30 and 120 deg (project) | +/-1 % | extracted | 0.062 % | 0.017 % | 0.032 % |
| dual: phase at 30 and 120 deg (project) | +/-1 deg | extracted | 0.152 deg | 0.111 deg | 0.087 deg |
| dual: I gain, dual high against low (project) | +/-0.05 dB | extracted | -0.00001 dB | 0.00009 dB | -0.00014 dB |
| dual: output move when dual changes awake (project) | 1 mV | extracted | 0.0003 mV | 0.0003 mV | 0.0004 mV |
| dual: active power (project) | 0.6 mW | extracted | 0.590 mW | - | - |

The core alone is judged against the nominal 100 kOhm of Rf, so it follows
the resistor corner, and its ff figure sits 0.04 dB inside the limit;
against a replica of its own string it is within 0.03 dB. Six faults are
planted and caught: a divider slip (divider_full_current), a missing via3
on every MIM top plate (LVS), a missing antenna diode on gain0 (the
antenna check), the transconductor's outputs crossed into the core in the
macro's wiring (model_agreement, about 200 %), the quadrature core wired
to ref instead of refq (dual_q_error_code7) and the synchroniser's flops
cleared on the clock instead of asynchronously (sequencer_bench, 926
failures). The dual mode's power meets its 0.6 mW limit but not the
0.5 mW aimed at; the datasheet's dual-phase section gives the reasons.

The sequencer's RTL runs as logic inside ngspice (d_cosim with a Verilator
build), behind kit buffer cells on transistors at each pin and enable; see
`doc/failures.md`. It raises bias_en two cycles after pd falls, cm_en 4
cycles later and ready 10 cycles after cm_en. This departs from the 6 and
6 cycles of the architecture, because the extracted core's common-mode
loop needs the time to settle. The same RTL goes through the stock
OpenROAD flow (`scripts/flow.sh`, a command bench of the sign-off).

The items open in `signoff/pending` are parts not built yet: the assembled
hard macro with its views, the model's own tests and range, and the
dual-phase mode in the model.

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
make layout       # the three drawn blocks in build/layout/, each through
                  # Magic's antenna check, which fails on any violation
make check        # the tests: sequencer build, layout, measurement tests,
                  # signoff of the macro and of each drawn block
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
python3 scripts/plot_layout.py --gds build/layout/crila_transconductor.gds --cell crila_transconductor --out doc/crila_transconductor_layout.png --width 700
python3 scripts/plot_layout.py --gds build/layout/crila_bias.gds --cell crila_bias --out doc/crila_bias_layout.png
```

After the supplies first come up, pd must stay high for at least 2 s. In
power-down a switch in each input half ties the pin to vcm_in, and the
keeper charges the two 100 nF coupling capacitors to within 37 mV of VDD/2
in that time at the slow corner and 32 mV at the fast corner (wakeup bench,
first power-up starts, run S, extracted). The same holds after dual is
raised: while the latched dual is low the Q outputs float, and pd must stay
high for 2 s after a change of dual before the macro wakes.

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
drawn core alone at code 7 with a differential 1 kHz current, injected at
the outputs of the bias block and transconductor (from their schematics,
with their loads), whose pins sit on their 1 MOhm bias, so the core sees
the transconductor's output resistance. Each output carries the pad and
160 kOhm into 100 nF. The bench also reads Rf from a 50-unit replica of
the string in the same run and prints the core's error against it. The
boost bench (`benches/boost.sp`, in `signoff/crila_transconductor.toml`)
opens each follower's boost loop on the drawn transconductor between its
drain and sense ports, biased by the bias block's schematic, and the
startup bench (in `signoff/crila_bias.toml` and the macro's configuration)
starts the drawn bias block from a supply ramp and from bias_en, loaded by
the input devices of the blocks it biases.

The dual bench (`benches/dual.sp`) wakes the macro with dual high, steps a
3.6 mVpp input through 0, 90, 30 and 120 deg with a shorted input between,
at code 7 and then code 1, and wakes it again with dual low; every figure
subtracts each channel's shorted-input output, and the input's phase is
measured at the pins in each segment. It refuses a run in which cm_en_q is
low in dual mode. The power, powerdown and wakeup benches run in both
states of dual, and the wakeup figures are the worst of both modes and
both channels.

The loops bench instantiates the extracted blocks and breaks each TIA loop
between the OTA's drive ports and the output ports, and each boost loop
between the transconductor's drain and sense ports, at code 0 with the Q
pair and a second extracted core off and at code 1 with both on. Each ac
analysis
solves its own operating point, which at -40 C can fall back to a
transient one, so the bench reads the pins' and the output common mode's
error back from every ac plot, tries six solver settings at each code, and
stops if none gives a true operating point. The transconductor bench reads
its headroom margins from replica devices that copy the extraction's
terminal voltages, because the extraction renumbers its devices. The
divider and OTA benches simulate those blocks from their schematics, with
the wire loads and MIM bottom plates of `loads/` placed beside them on
their inner nets; `tests/loads_paths.py` fails if a load lands on no net,
on an extracted block, or if a drawn block is simulated from its schematic
without its loads.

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

Each drawn block has its own script, `scripts/draw_core.tcl`,
`scripts/draw_transconductor.tcl` and `scripts/draw_bias.tcl`, which places
the kit's generated devices and wires them by explicit coordinates. In the
core, metal2 stubs reach one metal3 track per net beside each row, and a
metal4 spine carries every net that leaves its row. Spines and tracks are
grouped by what they carry, with a rail between the switching nets and the
signal nets. The two dividers share one PMOS and one NMOS row in common
centroid with dummies, the OTA's input pair and folding sources are in
common centroid, and each MIM array sits in A B B A rows whose p and n
centroids coincide. The transconductor's halves are mirrored about Rdeg,
with each side's M2 and its I and Q copies, and its PMOS source and I and Q
DC sources, interdigitated. The
bias block interdigitates the beta multiplier's pair and interleaves the
vcm dividers' units. Every port is labelled on metal in the top cell, and
`make layout` fails on any antenna violation of Magic's antennacheck
(`scripts/antenna_check.sh`, tested by `tests/antenna.sh`).
`scripts/plot_layout.py` draws the layout plots in `doc/` from the GDS.

In run S the macro's configuration took 22.5 min for its rows and 8 min
for its faults on an 8-core machine, one ngspice thread a run, and the
three block configurations a few minutes together. CI now exceeds the
30 minutes it aims at, because every macro bench carries two extracted
cores and the dual bench adds two wake-ups of 10 and 4 ms.

## Records

- `doc/datasheet.md`: the datasheet, with its plots in `doc/`.
- `doc/design_review.rst`: the plan's and the first cut's review findings,
  their fixes and the bench or row that covers each.
- `doc/crossings.md`: each block's shortest bench at eight crossing corners.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built.
