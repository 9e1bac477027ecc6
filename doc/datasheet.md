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

The mixer, both dividers and the TIA form the core, which is drawn by a
Magic script from the kit's device generators. The bias block and the
transconductor are hand-written SPICE, and the sequencer is SystemVerilog.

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
| outp, outn | output | rectified differential output, common mode VDD/2, high impedance in power-down | 10 pF and 160 kOhm into 100 nF on each pin |
| ready | output | high once the common-mode loop has settled | 20 fF |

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

The three sign-off corners are typical (tt, 27 C, 1.80 V, nominal
passives), slow (ss, -40 C, 1.62 V, resistors and capacitors high) and fast
(ff, 105 C, 1.98 V, resistors and capacitors low).

## 4 Electrical characteristics

Every figure in this datasheet comes from one of the runs listed below, and
each table names its source. "Extracted core" means the mixer, dividers and
TIA are Magic's extraction of the drawn core (capacitance only), with the
bias block and the transconductor simulated from their schematics with
estimated wire loads and junction areas. signoff's own tables label these
rows "on the schematic", but its run folder holds the core as the
extraction.

| Run | What was run |
|---|---|
| S | `signoff run signoff/crila.toml` and `signoff run signoff/crila_core.toml`, as `make check` runs them, on the tree of the commit that last changed this datasheet |
| R | `signoff sim signoff/crila.toml function --corner tt_27C_1v80 --at rs=...` at five values of Rs |
| N | `signoff sim signoff/crila.toml noise` at each corner |
| X | the crossing runs of doc/crossings.md (`signoff sim scripts/crossings.toml`) |

The plots are made by `scripts/plot_datasheet.py` from the run folders of
runs S and R. The table below gives the specification's rows at the three
corners (run S). Gain errors are against 2 (Rf/Rdeg) n/8 with the nominal Rf and Rdeg.

| Parameter | Limit | Source | tt, 27 C, 1.80 V | ss, -40 C, 1.62 V | ff, 105 C, 1.98 V |
|---|---|---|---|---|---|
| Gain error, code 1 (21.94 dB) | +/-1 dB | extracted core | 0.016 dB | -0.067 dB | 0.012 dB |
| Gain error, code 4 (32.04 dB) | +/-1 dB | extracted core | 0.025 dB | -0.035 dB | 0.016 dB |
| Gain error, code 7 (38.84 dB) | +/-1 dB | extracted core | 0.018 dB | -0.053 dB | 0.008 dB |
| Worst gain error over codes 1 to 7 | +/-1 dB | extracted core | 0.025 dB | -0.067 dB | 0.024 dB |
| Mute, code 0 against code 7 | - | extracted core | 2.4e-7 % | 9.6e-8 % | 5.4e-8 % |
| Quadrature output (90 deg input) | at most 1 % | extracted core | 0.068 % | 0.088 % | 0.051 % |
| Output offset, code 7, 3 sigma of 30 mismatch samples | +/-10 mV | extracted core, schematic mismatch | -3.48 to +3.22 mV | - | - |
| Differential loop phase margin, worst code | at least 55 deg | extracted core | 94.3 deg | 92.6 deg | 92.1 deg |
| Common-mode loop phase margin, worst code | at least 55 deg | extracted core | 71.7 deg | 73.2 deg | 68.6 deg |
| Transconductor boost loop phase margin | at least 55 deg | schematic | 88.2 deg | 91.8 deg | 84.2 deg |
| Active power | at most 0.6 mW | extracted core | 0.368 mW | - | - |
| Power-down current of vdda, clock stopped | at most 1 uA | extracted core | - | - | 0.76 uA |
| Bias start-up, supply at 90 % to 5 % of final current | at most 5 us | schematic | 0.24 us | 0.29 us | 0.25 us |
| Wake-up, pd falling to ready | at most 20 us | extracted core | 16 us | 16 us | 16 us |
| Output common mode from ready to 40 us | within 10 mV of VDD/2 | extracted core | 1.5 mV | 4.3 mV | 5.3 mV |
| Function: sensor bench, Rs 15.557 kOhm, code 7 | +/-1 dB | extracted core | 0.022 dB | -0.048 dB | -0.003 dB |

The wake-up time is the worst of five starts. Four read 15.50 us, and the
first power-up start reads 16 us because its long steps while pd is high
round ready's edge to the next half microsecond.

The next table gives block figures of the same run that the design rows of
the project judge (run S, at the worst corner of each).

| Parameter | Project limit | Source | Figure |
|---|---|---|---|
| Ladder ratio against n/8 at +/-3.2 uA, worst code | at most 2 % | schematic | 0.99 % (ss) |
| Transconductor PMOS source headroom, Vsd - Vdsat | at least 50 mV | schematic | 214 mV (ss) |
| Transconductor follower headroom, Vds - Vdsat | at least 50 mV | schematic | 102 mV (ff) |
| Core alone, demodulated gain at code 7 against 2 Rf (7/8) (2/pi) | +/-1 dB | extracted core | -0.008 dB (tt), +0.819 dB (ss), -0.949 dB (ff) |

The core alone is judged against the nominal Rf, so it follows the resistor
corner. In the macro the ratio Rf/Rdeg holds, and the gain rows above are
within 0.07 dB.

![Gain against code](gain_vs_code.png)

Figure 1 shows the gain at each code and corner with its error below (run
S, extracted core). Figure 2 shows the demodulated output at code 7 against
the sensor's resistance, with the ideal divider and gain as the line (run
R, extracted core, typical corner). The points sit up to 0.6 % under the
line at high Rs, because the 1 MOhm bias resistor at each pin loads the
sensor divider.

![Output against Rs](output_vs_rs.png)

## 5 Wake-up and power-down

The sequencer runs from the 1 MHz clock and releases the blocks in the
order below. Every flop is cleared asynchronously while pd is high, so even a
pd pulse shorter than a clock period restarts the whole sequence, and it holds
its state when the clock stops.

| Event | Clock edges after pd falls | Time after pd falls |
|---|---|---|
| bias_en rises (bias, transconductor and OTA bias on, CMFB in preset) | 2 | 1.5 us |
| cm_en rises (common-mode loop released) | 6 | 5.5 us |
| ready rises | 16 | 15.5 us |

The clock may stop once ready is high, and every bench but the wake-up
and start-up benches stops it two cycles later. In power-down the analog
blocks draw 0.76 uA at ff, 105 C, 1.98 V (run S). A keeper of at most
100 nA holds vcm_in near VDD/2, and a switch in each input half ties the pin
to vcm_in, so the coupling capacitors stay charged and the next wake-up
starts from VDD/2.

The macro has no power-on reset. pd must be high while the supplies ramp,
and after the supplies first come up pd must stay high for at least 2 s,
so that the keeper can charge the two 100 nF coupling capacitors from
empty. In that time they reach within 26 mV of VDD/2 at the slow corner and
13 mV at the fast corner (wakeup bench, first power-up start, run S).

Figure 3 shows the first start of the wakeup bench at the slow corner (run
S, extracted core). The output common mode swings while the bias starts
and the loop is released at cm_en, is back within 10 mV of VDD/2 about
13 us after pd falls, and is within 4 mV when ready rises.

![Wake-up](wakeup.png)

## 6 Stability

The TIA's differential and common-mode loops are opened between the OTA's
output stage and the pins, where Rf, the CMFB sense and the 10 pF pad
meet, and the transconductor's boost loop is opened at the follower drain.
Each is measured by Tian's method at every code. Figure 4 shows both TIA
loops at code 7 at each corner (run S, extracted core).

![Loop gains](loop_gains.png)

At the four crossings at 105 C of doc/crossings.md (run X, before the
ready change, which the loops bench does not see) the common-mode margin
is 69.8 to 76.6 deg and the differential margin 91.8 deg or more. At the
four crossings at -40 C the loops bench's operating point falls back to a
transient one and it prints no figure; the codes that converged there read
64.1 to 72.0 deg of common-mode margin. This stands open in
signoff/pending.

## 7 Input noise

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

## 8 Layout

The core (mixer, both dividers, OTA, Rf strings, Cf and dump keeper) is
drawn by `scripts/draw_core.tcl` from the kit's device generators. The
dividers share one PMOS and one NMOS row in common centroid with dummies,
the OTA's input pair and folding sources are in common centroid, and each
MIM array interleaves its p and n units. It measures about 232 um by 485
um (112,230 um2, signoff's area) with 8.06 pF of extracted wiring
capacitance, and passes
DRC, LVS and the planted layout fault (run S, `signoff/crila_core.toml`).
Ports are labelled on metal4. Figure 5 is drawn from the GDS by
`scripts/plot_layout.py`. The bias block and the transconductor are not
drawn yet.

![Core layout](crila_core_layout.png)

## 9 Real-number model

`rtl/crila_model.sv` models the whole macro in SystemVerilog real numbers:
the pin network (coupling capacitor and Rb to vcm_in), the
transconductance and its output resistance against the core's input
resistance, the mixer commuted by the reference's real edges with the
chain's quadrature lag, the transresistance per code with the mixer's
efficiency, the output offset, one TIA pole, the supply current in each
state and the wake-up through the sequencer's own RTL. The model bench
(`benches/model.sh`) takes every parameter from block runs at the same
corner: the extracted core driven by a known current at every code, and
the bias block and transconductor driven through 10 kOhm and 100 nF. It
then runs the whole macro on the sensor bench at code 7 and the model on
the same stimulus in Icarus.

The table below gives the parameters and the model's rows at the three
corners (run S). Agreement is on the demodulated output at code 7, model
against transistors with the extracted core. The interferer and Rs rows
are the model's alone. The Rs row recovers Rs through the lock-in relation
with the nominal gain of 87.5, correcting the nominal 1 MOhm pin loading.

| Quantity | Limit | tt | ss | ff |
|---|---|---|---|---|
| Agreement at code 7 | at most 2 % | 0.057 % | 0.105 % | 0.211 % |
| Interferer (50 uVpp at 1 kHz beside 6.4 mVpp at 2 kHz), stretch | at most 3 % | 0.19 % | 0.66 % | 0.16 % |
| Rs 15.557 kOhm recovered, stretch | at most 2 % | 0.28 % | 0.79 % | 0.18 % |
| Demodulated output, transistors / model | - | 97.33 / 97.28 mV | 96.59 / 96.49 mV | 97.00 / 97.21 mV |
| Transconductance | - | 502 uS | 454 uS | 559 uS |
| Rb at each pin | - | 1.03 MOhm | 1.10 MOhm | 0.95 MOhm |
| Transresistance, code 1 / code 7 | - | 25.0 / 174.9 kOhm | 27.4 / 192.3 kOhm | 22.4 / 156.9 kOhm |
| Quadrature lag of the chain | - | 108 ns | 157 ns | 75 ns |
| TIA time constant | - | 0.38 us | 0.40 us | 0.39 us |
| Supply current, awake | - | 199 uA | 166 uA | 243 uA |

The model leaves out the precharge switch at the pins, the output common
mode before cm_en, and any dependence of the offset and the mixer's
efficiency on the code (the code 7 figures are used at every code). The
planted fault of the macro's wiring (the transconductor's outputs crossed
into the core) moves agreement to about 200 % and is caught.

## 10 Sequencer logic

The sequencer (`rtl/crila_sequencer.sv`) is eight flops. Its self-checking
testbench checks the order and exact spacing of bias_en, cm_en and ready, a
pd pulse shorter than a clock period from every state, the clock stopped
in every state, and pd in every state. The reset test counts every unknown
output after reset in Icarus. The stock OpenROAD flow takes it to a routed
block on sky130_fd_sc_hd, and the testbench runs again on the flow's final
netlist with the kit's functional cell models. The table below gives the
figures (run S).

| Check | Limit | Figure |
|---|---|---|
| Testbench failures, RTL | 0 | 0 of 5,340 checks |
| Unknown outputs after reset | 0 | 0 |
| Testbench failures, final netlist | 0 | 0 |
| Route violations (detailed-route DRC and antenna) | 0 | 0 |
| Setup slack, slow (ss, -40 C, 1.60 V Liberty, 5 % derate) | at least 0 | 797.56 ns |
| Hold slack, slow | at least 0 | 1.35 ns |
| Setup slack, fast (ff, -40 C, 1.95 V Liberty, 5 % derate) | at least 0 | 799.04 ns |
| Hold slack, fast | at least 0 | 0.23 ns |

The kit has no Liberty view above 1.95 V, so the fast corner is timed at
1.95 V. The routed block has 46 cells (541 um2, 36 % of its core), 13 of
them delay cells that the flow added for hold, on a 60 um by 60 um die.
The flow takes about a minute.

## 11 Open items

Every row of the specification is met at the three corners in run S.
One item of the project stands open in signoff/pending: at the four
crossings at -40 C the loops bench prints no figure, because its operating
point falls back to a transient one (section 6 and doc/crossings.md). The
bias block and the transconductor are simulated from their schematics
with estimated wire loads, since only the core is drawn. A dual-phase
quadrature channel is not part of this macro.
