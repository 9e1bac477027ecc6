# CRILA lock-in amplifier macro

## 1 Description

CRILA is a lock-in amplifier hard macro for a portable carbon-monoxide
monitor built around a tin-dioxide sensor. It recovers the sensor's 1 kHz
response from a capacitor-coupled differential input and delivers a fully
differential rectified voltage for an off-chip low-pass filter, with a gain
of 21.9 to 38.8 dB in seven steps. It is built on SKY130 1.8 V devices and
works from 1.62 to 1.98 V and from -40 to 105 C.

The demodulation is done in the current domain, straight after the input
transconductor. A gm-boosted, source-degenerated transconductor turns the pin
voltage into two differential currents, a switch mixer commutes them on the
reference, two 3-bit M-2M ladders divide them by n/8, and a transimpedance
amplifier turns them back into a differential voltage. Because the mixer
follows the transconductor directly, the offset and 1/f noise of everything
before it are moved to the reference frequency and removed by the off-chip
filter. The averaged output is

    Vout = 2 (Rf/Rdeg) (n/8) (2/pi) Vpin,peak cos(theta)

with Rf = 100 kOhm and Rdeg = 2 kOhm, both res_high_po strings of one unit,
so that only their ratio sets the gain. Code 0 sends every current to the
dump and mutes the output.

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

The mixer, both dividers and the TIA form the core. The core, the
transconductor and the bias block are hand-written SPICE, and each is drawn
by its own Magic script from the kit's device generators. The sequencer is
SystemVerilog.

In the dual-phase mode a second, equal pair of copies in the transconductor
feeds a second instance of the core, which is commuted by refq, a quarter
period after ref. The macro then gives the in-phase component X at outp and
outn and the quadrature component Y at outqp and outqn, so the sensor's
amplitude sqrt(X^2 + Y^2) and phase atan2(Y, X) no longer depend on the
phase of the coupling network or the sensor. The mode is selected by the
dual pin, which is latched while pd is high. With dual low the quadrature
hardware is present but off, and the macro is the single-channel macro
that every row of section 4 judges.

## 2 Pins

The macro's pins and the conditions under which every figure below was
measured are listed in the following table.

| Pin | Direction | Function | Bench condition |
|---|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V | ideal source |
| vddd | supply | sequencer supply, same level as vdda | ideal source |
| vss | supply | common ground | - |
| inp, inn | input | differential input, biased to VDD/2 on chip through 1 MOhm a side | 100 nF coupling from the sensor divider (15 mVpp at 1 kHz across 51 kOhm and Rs) |
| ref | input | 1 kHz square reference, high during the positive half-cycle of inp - inn for in-phase detection | kit buffer sky130_fd_sc_hd__buf_2 |
| gain2, gain1, gain0 | input | gain code n, 0 mutes | static levels through 10 kOhm |
| pd | input | power-down, high is off, asynchronous | 1 kOhm source, 20 ns edges |
| clk | input | 1 MHz sequencer clock, may stop once ready is high | 1 kOhm source, 20 ns edges |
| refq | input | quadrature reference, ref delayed by a quarter period; used only with dual high | kit buffer sky130_fd_sc_hd__buf_2; held low through 1 kOhm in the single-channel benches |
| dual | input | high selects both channels; taken only while pd is high | static level through 10 kOhm |
| outp, outn | output | in-phase rectified differential output, common mode VDD/2, high impedance in power-down | 10 pF and 160 kOhm into 100 nF on each pin |
| outqp, outqn | output | quadrature rectified differential output, common mode VDD/2, high impedance in power-down and while the latched dual is low | 10 pF and 160 kOhm into 100 nF on each pin |
| ready | output | high once every enabled channel's common-mode loop has settled | 20 fF |

## 3 Operating conditions

The macro is specified and verified over the ranges below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Pin signal, differential | 2.39 | - | 4.92 | mVpp |
| Reference frequency | - | 1 | - | kHz |
| Clock frequency | - | 1 | - | MHz |
| Load per output | - | 10 pF, 160 kOhm into 100 nF | - | - |
| pd high after the supplies first come up | 2 | - | - | s |
| pd high after dual is raised | 2 | - | - | s |

The three sign-off corners are typical (tt, 27 C, 1.80 V, nominal
passives), slow (ss, -40 C, 1.62 V, resistors and capacitors high) and fast
(ff, 105 C, 1.98 V, resistors and capacitors low).

## 4 Electrical characteristics

Every figure in this datasheet comes from one of the runs listed below, and
each table names its source. "Extracted" means that the bias block, the
transconductor and the core are Magic's capacitance-only extractions of
their layouts, the only blocks left as schematics being the sequencer's
kit buffer cells (the kit's own netlists) and, in their own block benches,
the divider and the OTA (with estimated wire loads and junction areas).
The extractions hold no well junctions (section 9).

| Run | What was run |
|---|---|
| S | `signoff run` on each configuration in `signoff/` (the macro, the core, the transconductor and the bias block), as `make check` runs them, on the tree of the commit that last changed this datasheet |
| R | `signoff sim signoff/crila.toml function --corner tt_27C_1v80 --at rs=...` at five values of Rs |
| N | `signoff sim signoff/crila.toml noise` at each corner, before the bias block and the transconductor were drawn |
| X | the crossing runs of doc/crossings.md (`signoff sim scripts/crossings.toml`), extracted, before the quadrature hardware |
| D | the transconductor and dual benches at the same crossings after it (doc/crossings.md, section 5), extracted |

The plots are made by `scripts/plot_datasheet.py` from the run folders of
runs S and R. The table below gives the specification's rows at the three
corners (run S). Gain errors are against 2 (Rf/Rdeg) n/8 with the nominal Rf and Rdeg.

| Parameter | Limit | Source | tt, 27 C, 1.80 V | ss, -40 C, 1.62 V | ff, 105 C, 1.98 V |
|---|---|---|---|---|---|
| Gain error, code 1 (21.94 dB) | +/-1 dB | extracted | 0.015 dB | -0.068 dB | 0.028 dB |
| Gain error, code 4 (33.98 dB) | +/-1 dB | extracted | 0.024 dB | -0.037 dB | 0.032 dB |
| Gain error, code 7 (38.84 dB) | +/-1 dB | extracted | 0.013 dB | -0.053 dB | 0.024 dB |
| Worst gain error over codes 1 to 7 | +/-1 dB | extracted | 0.025 dB | -0.068 dB | 0.036 dB |
| Mute, code 0 against code 7 | - | extracted | 1.4e-8 % | 5.0e-8 % | 4.4e-8 % |
| Quadrature output (90 deg input) | at most 1 % | extracted | 0.126 % | 0.169 % | 0.096 % |
| Output offset, code 7, 3 sigma of 30 mismatch samples | +/-10 mV | extracted, schematic mismatch | -2.83 to +3.25 mV | - | - |
| Differential loop phase margin, worst code | at least 55 deg | extracted | 93.8 deg | 92.4 deg | 91.8 deg |
| Common-mode loop phase margin, worst code | at least 55 deg | extracted | 73.0 deg | 74.6 deg | 70.2 deg |
| Transconductor boost loop phase margin, worse side and worse mode | at least 55 deg | extracted | 91.3 deg | 93.6 deg | 89.3 deg |
| Active power, dual low | at most 0.6 mW | extracted | 0.367 mW | - | - |
| Power-down current of vdda, clock stopped, worse state of dual | at most 1 uA | extracted | - | - | 0.18 uA |
| Bias start-up, supply at 90 % to 5 % of final current | at most 5 us | extracted | 0.74 us | 1.16 us | 0.46 us |
| Wake-up, pd falling to ready | at most 20 us | extracted | 16 us | 16 us | 16 us |
| Output common mode from ready to 40 us, both modes and channels, no mismatch | within 10 mV of VDD/2 | extracted | 1.4 mV | 5.1 mV | 5.3 mV |
| Function: sensor bench, Rs 15.557 kOhm, code 7 | +/-1 dB | extracted | 0.021 dB | -0.049 dB | 0.022 dB |

Every row above is judged with dual low and the quadrature hardware
present, except where the row names the modes. The output common-mode row
is judged without mismatch. With mismatch, the offset of the common-mode
amplifier moves the output common mode, and some mismatch samples at the
typical corner fall more than 10 mV from VDD/2. The wake-up time is the
worst of ten starts, five in each mode. Eight read 15.50 us, and the two
first power-up starts read 16 us because its long steps while pd is high
round ready's edge to the next half microsecond.

The next table gives block figures of the same run that the design rows of
the project judge (run S, at the worst corner of each).

| Parameter | Project limit | Source | Figure |
|---|---|---|---|
| Ladder ratio against n/8 at +/-3.2 uA, worst code | at most 2 % | schematic | 0.99 % (ss) |
| Transconductor PMOS source headroom, Vsd - Vdsat, worse side | at least 50 mV | extracted | 257 mV (ss) |
| Transconductor follower headroom, Vds - Vdsat, worse side | at least 50 mV | extracted | 93 mV (ss) |
| Transconductor follower cascode headroom, worse side | at least 50 mV | extracted | 110 mV (ff) |
| Drawn transconductor alone, boost loop, worse side and worse mode | at least 55 deg | extracted | 89.2 deg (ff) |
| Drawn bias block alone, start-up, both OTA sinks on | at most 5 us | extracted | 1.16 us (ss) |
| Core alone, demodulated gain at code 7 against 2 Rf (7/8) (2/pi) | +/-1 dB | extracted | -0.016 dB (tt), +0.791 dB (ss), -0.956 dB (ff) |
| Core alone, against a 50-unit replica of Rf in the same run | +/-0.2 dB | extracted | -0.009 dB (tt), -0.027 dB (ss), -0.008 dB (ff) |

The core alone is judged against the nominal Rf, so it follows the resistor
corner. In the macro the ratio Rf/Rdeg holds, and the gain rows above are
within 0.07 dB. The quadrature output rose from 0.06 to 0.10 % to 0.10 to
0.17 % when the transconductor's boost compensation grew from three to five
MIM units for the Q copies (section 7), which adds up to 0.04 deg of phase
at 1 kHz.

![Gain against code](gain_vs_code.png)

Figure 1 shows the gain at each code and corner with its error below (run
S, extracted). Figure 2 shows the demodulated output at code 7 against
the sensor's resistance, with the ideal divider and gain as the line (run
R, core extracted, bias block and transconductor from their schematics before they were drawn, typical corner). The points sit up to 0.6 % under the
line at high Rs, because the 1 MOhm bias resistor at each pin loads the
sensor divider.

![Output against Rs](output_vs_rs.png)

## 5 Dual-phase mode

With dual high the Q core demodulates the same input against refq, so
outp and outn carry the in-phase component X and outqp and outqn the
quadrature component Y. The transconductor feeds the Q core from a second
cascoded copy of each shunt current less a second matched DC source, both
enabled by bias_en_q, and the bias block gives the Q core's OTA its own
sink current. The two cores are two instances of the same drawn cell.

The dual bench wakes the macro with dual high and steps a 3.6 mVpp input
through phases of 0, 90, 30 and 120 deg against ref, with a shorted input
between them, at code 7 and then code 1. Every figure subtracts each
channel's shorted-input output at the same code, and the input's phase is
measured at the pins in each segment, so the coupling network's lead does
not count against the macro. A second run wakes the macro with dual low and
refq running. In each run the dual pin changes while the macro is awake.
The table below gives the mode's figures (run S, extracted, no mismatch).

| Parameter | Project limit | tt, 27 C, 1.80 V | ss, -40 C, 1.62 V | ff, 105 C, 1.98 V |
|---|---|---|---|---|
| Q channel gain error, code 1, input in phase with refq | +/-1 dB | 0.016 dB | -0.064 dB | 0.020 dB |
| Q channel gain error, code 7, input in phase with refq | +/-1 dB | 0.021 dB | -0.048 dB | 0.022 dB |
| Q output for an input in phase with ref, against its in-phase output | at most 1 % | 0.126 % | 0.177 % | 0.095 % |
| Q channel gain against the I channel's, code 7 | +/-0.1 dB | 0.0001 dB | 0.0002 dB | 0.0004 dB |
| sqrt(X^2 + Y^2) at 30 and 120 deg against the in-phase reading, worse angle | +/-1 % | 0.062 % | 0.017 % | 0.032 % |
| atan2(Y, X) at 30 and 120 deg against the input's phase, worse angle | +/-1 deg | 0.152 deg | 0.111 deg | 0.087 deg |
| I channel gain, dual high against dual low | +/-0.05 dB | -0.00001 dB | 0.00009 dB | -0.00014 dB |
| Largest output move when dual changes while awake | at most 1 mV | 0.0003 mV | 0.0003 mV | 0.0004 mV |
| Active power, dual high | at most 0.6 mW | 0.590 mW | - | - |
| Power-down current of vdda, dual high | at most 1 uA | - | - | 0.18 uA |
| Wake-up to ready, dual high | at most 20 us | 16 us | 16 us | 16 us |
| Output common mode from ready to 40 us, both channels, dual high | within 10 mV | 1.4 mV | 5.1 mV | 5.3 mV |

The phase error is the larger part of the mode's error. Both channels
follow the same transconductor, whose phase at 1 kHz (0.06 to 0.11 deg on
its own bench) turns X and Y together, so it appears as phase error, and
the Q leak row carries the same lag as the quadrature row of section 4.
The dual rows are run without mismatch. Each channel's own offset (section
4) is subtracted in the bench, as a user subtracts it at a shorted input.

In dual mode the analog supply draws 328 uA at tt against 204 uA with dual
low, so the mode's power is 0.590 mW against the limit of 0.6 mW. It does
not reach the 0.5 mW aimed at, which would need each core near 65 uA
instead of about 102 uA. Of a core's current, the OTA's output stage takes
60 uA, set by a 12 times copy of one 2.5 uA branch. A trial at half that
current, on the OTA's own bench only, gave a supply of 73 uA with an
open-loop margin of 72 deg, but its effect on the TIA's loops and wake-up
was not run, so the design keeps the full current.

## 6 Wake-up and power-down

The sequencer runs from the 1 MHz clock and releases the blocks in the
order below. Every flop is cleared asynchronously while pd is high, so even a
pd pulse shorter than a clock period restarts the whole sequence, and it holds
its state when the clock stops.

| Event | Clock edges after pd falls | Time after pd falls |
|---|---|---|
| bias_en rises (bias, transconductor and OTA bias on, CMFB in preset) | 2 | 1.5 us |
| cm_en rises (common-mode loop released) | 6 | 5.5 us |
| ready rises | 16 | 15.5 us |

dual is held by a kit latch that is transparent while pd is high and is
not cleared, so it follows the pin in power-down even with the clock
stopped and is frozen when pd falls. A change of dual while the macro is
awake has no effect until the next power-down. The latched dual gates
bias_en_q and cm_en_q, which rise with bias_en and cm_en, and the Q core's
gain bits, which are code 0 while it is low so that the Q ladders isolate
the Q TIA. ready keeps its timing in both modes.

The clock may stop once ready is high, and every bench but the wake-up
and start-up benches stops it two cycles later. In power-down the analog
blocks draw 0.17 uA with dual low and 0.18 uA with dual high at ff, 105 C,
1.98 V (run S, extracted, both cores present). Of this, the transconductor
draws 26 nA (transconductor bench, run S). The extracted core alone leaks
46 nA at code 7 with ref high or low, a figure from a deck outside the
project that was run once while the core's drivers were resized. A keeper
of at most 100 nA holds vcm_in near VDD/2, and a switch in each input half
ties the pin to vcm_in, so the coupling capacitors stay charged and the
next wake-up starts from VDD/2.

The macro has no power-on reset. pd must be high while the supplies ramp,
and after the supplies first come up pd must stay high for at least 2 s,
so that the keeper can charge the two 100 nF coupling capacitors from
empty. In that time they reach within 37 mV of VDD/2 at the slow corner and
32 mV at the fast corner (wakeup bench, first power-up starts, run S). In
power-down the keeper holds vcm_in 19 mV above VDD/2 with dual low and
42 mV with dual high at the fast corner (powerdown bench, run S), because
with dual high the Q ladders connect the Q core's leakage to it.

While the latched dual is low the Q outputs float, and their filter
capacitors sit wherever leakage takes them (1.15 V at tt in the dual
bench's single-channel run). After dual is
raised, pd must therefore stay high for the same 2 s as after the first
power-up, so that the Q filter capacitors reach VDD/2 through Rf, the Q
ladders and the dump keeper before the macro wakes. The first power-up
start with dual high charges every capacitor of both channels from 0 V in
that time, which bounds this case.

Figure 3 shows the first start of the wakeup bench at the slow corner (run
S, extracted). The output common mode swings while the bias starts
and the loop is released at cm_en, is back within 10 mV of VDD/2 about
13 us after pd falls, and is within 5 mV when ready rises.

![Wake-up](wakeup.png)

## 7 Stability

The TIA's differential and common-mode loops are opened between the OTA's
output stage and the pins, where Rf, the CMFB sense and the 10 pF pad
meet, and each of the transconductor's boost loops between its follower
drain and the level-shift gate that senses it, which are separate ports of
the drawn block. Each is measured by Tian's method, the TIA loops at every
code. The boost loops are opened at code 0 with the Q pair and the Q core
off and at code 1 with both on, since the Q copies load M2's gate, the
loop's second pole; the row reads the worse mode. The Q pair's load lifted
a shelf of the loop gain between 3 and 10 MHz above unity, so the
compensation at each follower drain grew from three to five MIM units
(6.8 pF). Figure 4 shows both TIA loops at code 7 at each corner (run S,
extracted).

![Loop gains](loop_gains.png)

At the eight crossings of doc/crossings.md (run X, extracted, made before
the quadrature hardware was added) the
differential margin is 81.9 deg or more, the common-mode margin 67.2 deg or
more and the boost margin 63.6 deg or more, each least at ss, -40 C,
1.62 V with the resistors and capacitors low. With the quadrature hardware
the transconductor bench reads 88.0 deg of boost margin there, Q pair on
(run D); the loops bench was not run again at the crossings.
At -40 C some operating points need another solver setting, which the loops bench tries in turn,
checking the pins and the output common mode in every ac analysis.

## 8 Input noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the input noise is an estimate from `.noise`, made by the
noise bench (run N). The mixer is held in one state, and the two halves of
the signal path are analysed apart, with the transconductor's pins driven
straight from the bench source. The transconductor precedes the
mixer, so its noise at 1 kHz and the odd harmonics is moved to DC. Treating
the mixer as a multiplication by a +/-1 square wave, the output density
near DC is 87.5 times the transconductor's input density at each odd
harmonic n, weighted by 8/(pi n)^2. The core's own noise (dividers and
TIA) reaches the output directly and is integrated through the off-chip
160 kOhm, 100 nF filter from 0.1 Hz to 10 kHz. Noise of the mixer's
switches and of their charge injection is not in the estimate.

The table below gives the estimate at the three corners (run N, bias block
and transconductor from the schematic, core extracted).

| Quantity | tt | ss | ff |
|---|---|---|---|
| Transconductor input density at 1 kHz | 39.5 nV/rtHz | 39.6 nV/rtHz | 41.2 nV/rtHz |
| Folded input density (odd harmonics) | 37.3 nV/rtHz | 37.2 nV/rtHz | 39.1 nV/rtHz |
| Core output density at 10 Hz | 1.37 uV/rtHz | 1.05 uV/rtHz | 1.50 uV/rtHz |
| Output noise in the filter's band, transconductor part | 12.9 uVrms | 12.9 uVrms | 13.5 uVrms |
| Output noise in the filter's band, core part | 8.7 uVrms | 6.5 uVrms | 9.6 uVrms |
| Output noise in the filter's band, total | 15.5 uVrms | 14.4 uVrms | 16.6 uVrms |
| Equivalent pin amplitude (peak) | 0.28 uV | 0.26 uV | 0.30 uV |

The smallest signal of the specification (2.39 mVpp) gives 66.6 mV at the
output at code 7, about 72.6 dB above the estimated output noise at
typical.

## 9 Layout

Every analog block is drawn by its own Magic script from the kit's device
generators, and every bench that instantiates a drawn block simulates its
capacitance-only extraction. The sizes below are signoff's areas and
extracted wiring capacitances (runs of `signoff run` on each block's own
configuration, each SIGNOFF PASS on DRC, LVS and extraction).

| Block | Script | Size | Area | Wiring |
|---|---|---|---|---|
| crila_core (mixer, dividers, OTA, Rf, Cf, dump keeper), placed twice in dual-capable macros | scripts/draw_core.tcl | 231.3 x 526.9 um | 122,040 um2 | 8.34 pF |
| crila_transconductor | scripts/draw_transconductor.tcl | 533.2 x 305.3 um | 162,810 um2 | 5.89 pF |
| crila_bias | scripts/draw_bias.tcl | 268.3 x 114.2 um | 30,699 um2 | 2.37 pF |

In the core, the two dividers share one PMOS and one NMOS row in common
centroid with dummies, and the OTA's input pair and folding sources are in
common centroid with a dummy finger at each end of the pair. Each MIM array
sits in rows of its own with A B B A units, so the centroids of its p and n
units coincide. The table below gives the unit centres read from the
extraction (Magic's device positions, averaged per pair of plates).

| Array | Units | p side (x, y) | n side (x, y) |
|---|---|---|---|
| Cf | 2 + 2 of 22.4 um | 51.07, -298.66 um | 51.07, -298.66 um |
| Cs | 2 + 2 of 27 um | 60.27, -331.06 um | 60.27, -331.06 um |
| Cc | 4 + 4 of 27.5 um | 61.27, -384.66 um | 61.27, -384.66 um |

The metal4 spines are grouped by what they carry: the reference and its
phases, the gain bits and divider bit lines, and the enables first, then a
vss spine, the signal nets, a vdda spine and the bias nets. Every channel
that holds both switching and signal tracks has a rail between them. The
next table gives the coupling from the switching nets (ref, its buffered
phases, the gain bits, the divider bit lines and the enables) to each
signal net, summed from the extraction's coupling capacitors.

| Signal net | Coupling from switching nets | Largest single aggressor |
|---|---|---|
| inp_i | 2.29 fF | phi_n, 0.41 fF |
| inn_i | 2.04 fF | phi_n, 0.21 fF |
| mixp | 3.17 fF | phi_n, 0.26 fF |
| mixn | 4.80 fF | gain2, 1.54 fF |
| tiap | 2.17 fF | - |
| tian | 2.28 fF | bias_en_b, 0.09 fF |

The gain2 to mixn coupling is not explained yet. gain2 is static in
operation, so it carries no charge into the signal path.

In the transconductor the two halves are mirrored about Rdeg, each side's
shunt device M2, its I copy and its Q copy are interdigitated in A B C C B A
groups with a substrate tap at the centre, and so are each side's PMOS
source, I DC source and Q DC source. M1 and its replicas sit in isolated p-wells over
deep n-well, each well tied to the source it holds. Rb is drawn as 20
series units of one width. In the bias block the beta multiplier's unit
diode and its K = 4 group are interdigitated with dummies (D O B B A B B O
D), the PMOS mirror is eight fingers in A A B B B B A A order, and the vcm
and vcm_in divider units are stacked in the order vcm, vcm_in, vcm, vcm,
vcm_in, vcm, so both dividers share one centroid. The Q core's OTA sink
sits beside the I core's in the same mirror row and orientation.

signoff runs no antenna rules, so `make layout` runs Magic's antennacheck
on every drawn cell and fails on any violation. Every gate that only a long
track reaches has a jump to metal4 beside it, and each core port that meets
only gates has a kit diode; all three cells report 0 violations. Magic's
extraction makes no device of the well junctions (deep n-well to
substrate, n-well to substrate), so the extracted runs leave them out. At
ff, 105 C, 1.98 V they carry about 1 nA of the transconductor's leakage.

![Core layout](crila_core_layout.png)

![Transconductor layout](crila_transconductor_layout.png)

![Bias block layout](crila_bias_layout.png)

Figures 5 to 7 are drawn from the GDS by `scripts/plot_layout.py`.

## 10 Real-number model

`rtl/crila_model.sv` models the whole macro in SystemVerilog real numbers:
the pin network (coupling capacitor and Rb to vcm_in), the
transconductance and its output resistance against the core's input
resistance, the mixer commuted by the reference's real edges with the
chain's quadrature lag, the transresistance per code with the mixer's
efficiency, the output offset, one TIA pole, the supply current in each
state and the wake-up through the sequencer's own RTL. The model bench
(`benches/model.sh`) takes every parameter from block runs at the same
corner: the extracted core driven by a known current at every code and
biased by the bias block, asleep and awake, and the extracted bias block
and transconductor driven through 10 kOhm and 100 nF. It
then runs the whole macro on the sensor bench at code 7 and the model on
the same stimulus in Icarus.

The table below gives the parameters and the model's rows at the three
corners (run S). Agreement is on the demodulated output at code 7, model
against the extracted transistors. The interferer and Rs rows
are the model's alone. The Rs row recovers Rs through the lock-in relation
with the nominal gain of 87.5, correcting the nominal 1 MOhm pin loading.

| Quantity | Limit | tt | ss | ff |
|---|---|---|---|---|
| Agreement at code 7 | at most 2 % | 0.103 % | 0.071 % | 0.029 % |
| Interferer (50 uVpp at 1 kHz beside 6.4 mVpp at 2 kHz), stretch | at most 3 % | 0.13 % | 0.64 % | 0.27 % |
| Rs 15.557 kOhm recovered, stretch | at most 2 % | 0.21 % | 0.75 % | 0.34 % |
| Demodulated output, transistors / model | - | 97.33 / 97.23 mV | 96.58 / 96.51 mV | 97.29 / 97.32 mV |
| Transconductance | - | 502 uS | 454 uS | 560 uS |
| Rb at each pin | - | 1.04 MOhm | 1.12 MOhm | 0.96 MOhm |
| Transresistance, code 1 / code 7 | - | 25.0 / 174.9 kOhm | 27.4 / 192.3 kOhm | 22.4 / 156.9 kOhm |
| Quadrature lag of the chain | - | 197 ns | 267 ns | 149 ns |
| TIA time constant | - | 0.37 us | 0.49 us | 0.30 us |
| Supply current, awake | - | 204 uA | 139 uA | 295 uA |
| Supply current, power-down | - | 0.030 uA | 0.004 uA | 0.17 uA |

The model's power-down current at ff (0.17 uA, from its block runs with
one core) sits beside the powerdown bench's 0.17 uA on the whole macro with
dual low, and no row compares the two yet (signoff/pending, model_tests).
The model covers the single-channel mode only; the dual-phase mode is not
in it yet (signoff/pending, model_dual). The model leaves out the precharge switch at the pins, the output common
mode before cm_en, and any dependence of the offset and the mixer's
efficiency on the code (the code 7 figures are used at every code). The
planted fault of the macro's wiring (the transconductor's outputs crossed
into the core) moves agreement to about 200 % and is caught.

## 11 Sequencer logic

The sequencer (`rtl/crila_sequencer.sv`) is eight flops and the dual latch.
Its self-checking testbench checks the order and exact spacing of bias_en,
cm_en and ready, a pd pulse shorter than a clock period from every state,
the clock stopped in every state, and pd in every state, each with dual
low and high, as well as dual changing while awake and in power-down with
the clock stopped, and the gated Q enables and gain bits. The reset test counts every unknown
output after reset in Icarus. The stock OpenROAD flow takes it to a routed
block on sky130_fd_sc_hd, and the testbench runs again on the flow's final
netlist with the kit's functional cell models. The table below gives the
figures (run S).

| Check | Limit | Figure |
|---|---|---|
| Testbench failures, RTL | 0 | 0 of 13,303 checks |
| Unknown outputs after reset | 0 | 0 |
| Testbench failures, final netlist | 0 | 0 |
| Route violations (detailed-route DRC and antenna) | 0 | 0 |
| Setup slack, slow (ss, -40 C, 1.60 V Liberty, 5 % derate) | at least 0 | 598.45 ns |
| Hold slack, slow | at least 0 | 1.334 ns |
| Setup slack, fast (ff, -40 C, 1.95 V Liberty, 5 % derate) | at least 0 | 599.33 ns |
| Hold slack, fast | at least 0 | 0.249 ns |

The kit has no Liberty view above 1.95 V, so the fast corner is timed at
1.95 V. The routed block has 65 cells (713 um2, 47 % of its core), 22 of
them delay cells that the flow added for hold, on a 60 um by 60 um die.
The dual latch is one sky130_fd_sc_hd__dlxtp_1. Its gate is pd, which is
no clock, so the flow leaves the latch and the paths from it unconstrained;
dual may change only while pd is high, when every flop is held in reset.
The gain bits to the Q core's gain bits are timed as a combinational path
inside 20 % input and output budgets, and that path sets the setup slack.
The flow takes about a minute.

## 12 Open items

Every row of the specification and every row of the dual-phase mode is
met at the three corners in run S. The items still open in signoff/pending
belong to the views of the hard macro: the assembled macro with its GDS,
LEF and power-down row, the model's own known-answer tests and its rows
against the transistors' supply current, quadrature, power-down current
and ready time, the model's range and noise, and the dual-phase mode in
the model. The dual mode's power (0.590 mW at tt) meets its limit but not
the 0.5 mW aimed at (section 5).
