# Design failures

Each entry is a failure met while designing: what was seen, its cause and
the fix. Figures are from schematic runs unless an entry says otherwise.

## Transconductor

- **Follower gain short of one with the body at ground.** With the follower
  M1 and its replicas in the common p-substrate, body effect took the
  follower's gain well below one and gm fell by several percent at ss.
  Cause: the source moves with the signal while the body stays at ground.
  Fix: M1 and its replicas sit in an isolated p-well over deep n-well with
  the body tied to the source. The deep n-well itself is not modelled
  (listed in signoff/pending).
- **Systematic gm error of about 2 %.** The output copy and the DC source
  did not carry exactly the current of the boosted device, because their
  drain voltages differ. Fix: the copy is 1.3 % wider and the DC source
  1.9 % wider; the transconductor bench prints gm error -0.24 to +0.27 %
  over the corners.
- **M1 drain moving with the signal.** Channel-length modulation of M1 gave
  a signal-dependent error. Fix: a cascode on M1 whose gate is driven from
  the replica.
- **No headroom for the PMOS mirrors at ss.** Regular-Vt PMOS mirrors left
  ibn_gm at about 0.75 V at ss, -40 C, 1.62 V, too low for the bias sink.
  Fix: all PMOS mirrors LVT; the bias block's sink is sized to work there.
- **Boost loop ringing.** The gm-boost loop had too little phase margin
  with only the parasitic load. Fix: a 4 pF MIM capacitor at the follower
  drain; the loops bench prints 85.5 to 92.2 deg.

- **Follower cascode out of saturation at ff with the bias block's
  currents.** With ibn_gm from the bias block (7.5 uA at ff against 5 uA)
  the cascode xm1ca kept 20.6 mV of Vds - Vdsat at ff. Narrowing M3 to
  w = 5 um gave 140 mV but cost the boost loop 30 deg (56 deg at ff) and
  took gm to -0.66 % at ss. M3 as regular Vt gave 163 mV but left the PMOS
  source 122 mV at ss and gm -2.56 %. Fix: the cascode and its replica
  4 times wider (16/1), with the lift resistor at 70 kOhm: 92.7 mV at ff,
  gm error within 0.4 %.
- **Boost loop of 17 deg on a bench whose pins hung on vcm_in.** vcm_in is
  a 50 kOhm node, so M1's gate followed its source through Cgs. Fix: the
  bench holds the pins at vcm_in's level through a source, the AC ground
  that the 100 nF coupling capacitors give in the macro.
- **Drawn PMOS row shorted vdda to the substrate.** A parameter of the row
  procedure was overwritten inside it, so no n-well was drawn and the row's
  taps came out p-type. LVS found it. Fix: the parameter was renamed.
- **Latch-up and area rules.** LU.2.1 (n-diffusion in a deep n-well more
  than 15 um from a p-tap), LU.3 (p-diffusion more than 15 um from an
  n-tap) and met3.6 at the MIM top-plate via. Fix: a second p-tap inside
  each deep n-well, a tap between every PMOS, a larger metal3 pad.
- **Antenna on the power-down gate.** One metal2 gate lane crossed the whole
  centre to xoffn (ratio 472). Fix: that row's gate lanes reach only the
  plus side's column.

## OTA

- **No headroom for regular-Vt folding sources.** A 6/20 pfet_01v8 needs
  1.54 V of Vsg at 2.5 uA at tt, which leaves ibn_ota at 0.26 V and nothing
  at ss, 1.62 V. Widening it raises its gm and undoes the matching gain.
  The folding sources stay LVT.
- **A long ratioed sink did not copy its reference.** A 12/16 sink driven
  from the 4/4 nbias reference carried 20 to 35 % more than its W/L ratio,
  because the threshold depends on L. Ratioed devices share L here.
- **Sinks split into a fixed part and a controlled part.** The cascode
  current ranges from 1.6 to 2.7 uA over the corners, and a fixed part did
  not track it. At ff the control node fell far enough to put the error
  amplifier's cascode into triode, with 5 to 9 mV of common-mode error and
  slow settling. Dropped.
- **Codes lost at ss with the larger pair.** Some codes of the loops bench
  fell back to a transient operating point latched low (outputs near 0 V,
  the control node held back by Ccm), and no unity crossing was found.
  Fix: operating-point guesses on the OTA's own nodes.
- **A larger Ccm slowed the wake-up.** Ccm of 16.4 pF for common-mode
  margin stretched the common-mode tail after cm_en, and the wakeup
  common-mode error at ss reached 11.6 mV against 10 mV. Fix: the margin
  comes from a 12 kOhm Miller zero resistor (16 kOhm since, below), and
  Ccm is 10.4 pF.
- **Common-mode margin of 415.6 deg on the extracted core.** The loops
  bench placed the phase of its lowest frequency in [-180, 180). The
  common-mode loop has two integrators and starts at -180 deg, and on the
  extraction it started just below, so the whole curve moved up by 360 deg.
  Fix: the lowest frequency's phase is placed in [-270, 90), and each
  margin is wrapped into (-180, 180]; a known-answer case with a loop of
  the wrong sign must read -122.33 deg.

- **Common-mode margin lost on the extracted core.** The schematic read
  66.3 deg at ff, but the extraction of the first drawn core read 54.3
  deg, under the 55 deg limit (`signoff sim` of loops at ff). The
  layout's wiring adds about 7.8 pF in all, among it 184 fF on the CMFB
  control node against 10 fF in the schematic's loads, 800 fF on the
  compensation capacitor's return and 430 fF on each Miller zero node.
  Fix: the Miller zero resistor grew from 12 to 16 kOhm (eight units a
  side), which put the extracted margin back at 58.7 deg at ff, 61.3 deg
  at tt and 62.6 deg at ss.
- **Operating point lost at ss, -40 C.** With the keeper's long PMOS
  strings in the bias block, whose nodes carry far less than a pA at
  -40 C, gmin stepping and source stepping failed at ss and ngspice fell
  back to a transient operating point. Some codes then started latched
  low and read false margins (68 deg among neighbours at 92 deg) or none
  at all. Fuller operating-point guesses did not cure it, nor did more
  gmin and source steps, rshunt or KLU. Fix: the loops bench sets gmin to
  1e-15, and every code at ss then converges without a fallback.

- **Wake-up common mode past 10 mV on the extracted core.** The
  extraction's wiring slowed the common-mode loop, and at ss the output
  common mode was still 11.4 mV low when ready rose with the pins 50 mV
  high, though 2.5 mV 3 us later (clean-clone `signoff run`). Fix: the
  sequencer raises cm_en 4 cycles after bias_en instead of 6, and ready 8
  cycles after cm_en, so ready keeps its time (13.5 us after pd falls) and
  the loop has 2 us more to settle. The bias settles within 0.5 us of
  bias_en at every crossing. The worst start at ss then reads 6.0 mV.

- **Common-mode margin set by the CMFB amplifier, not the pads.** On the
  extracted core the common-mode loop read 58.7 deg at ff. Hand runs of the
  loops deck on edited copies of the extraction at ff showed that 300 fF
  more on the control node cost 6.5 deg, 100 fF on the mirror node 3.5 deg
  and 1 pF on the sense node 3.4 deg, while halving the pads gained only
  1.9 deg. Cause: the pole of Rcm against the control node, the mirror
  pole and the sense node's capacitance. Fix: CMFB tail 2.5 uA (4/4),
  mirror 0.5/2, Rcm 70 kOhm and Ccm of nine 30 um units (16.2 pF), so the
  zero stays near 140 kHz. The margin went to 68.6 deg at ff, 71.7 at tt
  and 73.2 at ss (`signoff sim`, extracted core).
- **Wake-up common mode after the larger Ccm.** With 16.2 pF the common
  mode settles more slowly, and the wakeup bench read 9.47 mV at ss (start
  with the pins 50 mV away) against the 10 mV limit, where it had read
  6.0 mV. Fix: ready rises 10 cycles after cm_en instead of 8 (15.5 us
  after pd falls), and the same start reads 4.33 mV (`signoff sim`
  wakeup at ss, extracted core). At ff every start reads about 5.4 mV,
  which does not settle further; a static error of the shorter mirror is
  the likely cause, not tested.
- **Operating point of the loops bench lost at -40 C after re-extraction.**
  With the same devices on the new extraction, the loops bench needed gmin
  stepping at ff and tt and fell back to a transient operating point at
  every -40 C crossing. Cause: the transconductor copy that opens the
  boost loop had its pins on 100 nF, which a transient operating point
  leaves near 0 V. Node guesses written as expressions cured most corners
  but stop ngspice on the known-answer stand-ins, which lack those nodes;
  plain-number guesses, guesses on the keeper strings, pivtol, pivrel,
  KLU, itl1, gmin of 1e-12 and 1e-14, vntol and abstol did not cure it.
  Putting the copy's pins and load returns on a bench source at VDD/2
  gave figures at every crossing at -40 C but moved the fallback to code 0
  and the boost loop at ss_n40C_1v62 of the specification, and 100 pF in
  place of the copy's 100 nF, or guesses at VDD/2 for the copy's pins,
  did not reach the crossings. Not mended; the trials are listed in
  doc/crossings.md and the item in signoff/pending.

## Power-down and keeper

- **vcm_in 132 mV high in power-down at ff.** At ff, 105 C, 1.98 V about
  44 nA of leakage flowed into vcm_in through the dump resistor: 15.5 nA
  from the transconductor outputs (the LVT DC sources at Vgs = 0) and about
  29 nA from the OTA's output stage. The keeper was a pair of diode stacks
  in strong inversion, so it gave way and the pins, outputs and dump sat
  at 1.122 V. Fix: a regular-Vt series switch in each DC source of the
  transconductor cuts its share, and the keeper became a push-pull follower
  pair in weak inversion, whose current grows steeply with the error. The
  powerdown bench reads vcm_in 10.3 mV high at ff, 105 C, 1.98 V and
  20.6 mV at ff, 105 C, 1.62 V (`signoff sim`).
- **Keeper offset that moved with the corner.** A first follower keeper took
  its midpoint from stacked NMOS and PMOS diodes, and its offset ran from
  -136 mV to +48 mV over the corners. Fix: the midpoint comes from two
  identical PMOS strings, and each follower's gate diode hangs off it, so
  the thresholds of each kind cancel.
- **Leaky cut switch.** The first series switch in the DC source (8/0.15)
  leaked 6.7 nA at ff, 105 C. Fix: 40/0.5.
- **Filter-discharge start pulled the pins down.** The wakeup bench's second
  start held the off-chip filter capacitors shorted from the operating
  point on. Through Rf, the ladders and the dump resistor that dragged
  vcm_in and the pins to 0.60 V with the new keeper, and the start read
  110.9 mV of common-mode error at ss. Fix: the short now lasts from 0.2 us
  to 1.8 us only, as a discharged filter would at power-up.
- **Deep n-well diode model unusable.** The kit's p-well to deep n-well
  diode model carries a few pOhm of series resistance, and at a p-well
  node that is not driven stiffly it made the matrix singular or gave a
  false operating point (a cascode node at -0.3 V). Fix: each deep n-well
  is tied to its own p-well, and only the deep n-well to substrate junction
  is modelled, as the kit's ps2dn diode with its area and perimeter.
- **Times lost to six digits.** ngspice's `$&` prints six significant
  digits, so near 1 s the wakeup bench's measurement windows and source
  corners moved by up to 10 us. Fix: windows are taken on the time vector,
  and the first power-up start's edges are set by pulse delays only.

## Bias block layout

- **Current moved by the finger width.** Drawing each 16/4 LVT NMOS of the
  beta multiplier as four 4 um fingers raised the current by 3 % at tt and
  4 % at ff, which a finger-split copy of the schematic reproduced. Fix: one
  16 um finger per unit, as in the schematic.
- **Antenna on two gate-only tracks.** metal3 tracks to far spines gave
  ratios of 814 on xsk (st) and 476 on xcp (bias_on). Fix: a metal2 riser
  through a gap in the row ties each track to its net's track beside the
  driving diffusion.
- **LU.2.** The 16 um devices sat more than 15 um from their only tap.
  Fix: a second tap strip on the gate side of the row.
- **Wells and wiring larger than estimated.** The drawn wells are 785 um2
  at keep_mid (407 estimated) and 3159 um2 at vdda (2097), and the
  extraction gives 165 fF on vbn where 20 fF was estimated. The well
  diodes are now sized from the drawn wells, and they sit with the
  schematic's loads, because Magic's extraction makes no device of them.

## Core layout

These were met while writing the core's Magic script; each was found by
the drawn checks of `signoff run signoff/crila_core.toml`.

- **Outputs shorted to vss.** The substrate ring around Rf was placed from
  the resistor's contact centre, but the contact head reaches 1.08 um
  further. Fix: the ring and both strings are spaced from the head's outer
  edge.
- **licon.2 at ring corners.** Tap contacts of two sides met at each corner.
  Fix: contacts stop 0.4 um short of the corners.
- **met1.6 on unused gate contacts.** The generator's far gate contact of a
  short device is below the minimum metal1 area. Turning that contact off
  re-centred the generated cell and moved the diffusion under the vias.
  Fix: both contacts stay, with a metal1 pad on the unused one.
- **met1.2 at the mixer's PMOS switch.** A gate-via pad came 0.12 um from
  the source stripe. Fix: the pad is long in y, and the via sits 0.1 um
  further out.
- **capm.2b_a, capm.11 and m3.6 at the MIMs.** Tab vias were too close to
  the bottom plate and to capm. Fix: the vias sit 1.9 um above the plate
  edge on a 0.6 um metal3 pad.
- **Opens after moving the spines.** A metal3 track whose stubs all lay on
  one side of its metal4 spine ended short of it. Fix: every track spans
  its spine.
- **Layout behind the schematic.** After the OTA was resized, LVS found the
  compensation capacitor's units at 30 um where the schematic has nine of
  24 um, and four zero-resistor units a side where it has six. The sizes
  were literals in the script. Fix: every MIM size and unit count is a
  variable at the top of the script's section.
- **16 antenna violations.** Gates reached only by a long metal3 track,
  joined to their driver through the metal4 spine alone, gave ratios up to
  2548 against 400. Fix: a short jump to metal4 beside each such gate, and
  a kit diode on each of the six ports that meet only gates (ref, the gain
  bits, bias_en, cm_en).
- **Channels whose bottom list was ignored.** The track order of a channel
  put vss second instead of at the bottom, so no rail stood between the
  switching and the signal tracks. Fix in the channel procedure. An
  intermediate order also put bias_en_b beside tian (1.33 fF), cured by
  vss on top of that channel.
- **Jump pads too wide.** 0.6 um metal3 pads broke the 0.3 um spacing on
  output-stage fingers 0.79 um apart. Fix: 0.42 x 0.6 um pads.
- **Magic's own commands shadowed.** Script procedures named `snap` and
  `string` hid Magic's `snap`, which the kit's generators call, and Tcl's
  `string`. Fix: both renamed.

## Benches and measurements

- **Loops bench with no figure at the crossings at -40 C.** The boost loop
  was opened in a copy of the transconductor, whose pins sat on 100 nF; its
  operating point fell back to a transient one, which leaves those pins
  near 0 V. Fix: the transconductor's follower drains and level-shift gates
  became separate ports, joined in the macro, and the bench opens both
  boost loops on the block itself. Some codes still fell back at -40 C,
  each under a different solver setting with no pattern (a 1e14 Ohm shunt
  cured two crossings and broke ss_n40C_1v62 at code 7). Fix: at each code
  the bench tries six settings of gmin and shunt in turn, refuses an
  operating point whose pins are more than 20 mV from vcm_in or whose
  output common mode is 20 mV from vcm, and stops if none passes.
- **Schematic loads on an extracted block.** Once the bias block was
  simulated from its extraction, the OTA bench's schematic loads of the
  bias block landed on the extraction's nets and its operating point fell
  back to a transient one with false figures. Fix: no schematic loads
  beside an extracted block, and tests/loads_paths.py now fails a deck
  that places them.
- **Stand-in ladder that gave more than its input.** The divider stand-in
  drew its error share from the dump, so the ladder-double case put more
  current into the TIA than came in, and with the front end's capacitance
  on the core's inputs the common mode ran away. Fix: the error share
  comes from vss.
- **Averages over part of a period.** `meas avg` snaps its window to the
  next time point, so averages of the chopped output covered a fraction of
  a period more or less than one, and gain read wrong by up to 0.3 dB.
  Fix: window-mark pulse sources whose edges put time points exactly on
  the window edges.
- **Silent zero from an empty window.** A `meas` whose window lies beyond
  the run returns 0 without an error. Fix: each bench checks that its
  windows end before the run does and quits with an error otherwise.
- **Quadrature set against the wrong phase.** Setting 90 and 270 degrees
  against the excitation ignored the coupling network's lead at the pins.
  Fix: the quadrature bench measures the fundamental phase of the pin
  difference and delays the reference against it.
- **A second loop in the boost-loop probe.** In the loops bench the copy
  used for the boost loop first returned its load strings and biased its
  pins from one vcm_in node of a bias block. Signal current into that node
  moved the pins and closed a loop the macro does not have, reading the
  boost margin as 65.6 deg instead of 88.9 deg at tt. Fix: the pins sit on
  100 nF coupling capacitors and the loads return to an AC ground, as the
  ladder does into the TIA's virtual ground.
- **False operating point in the loops bench.** At ss, code 6, every
  homotopy of the operating point failed from the previous code's solution,
  ngspice fell back to a transient operating point, and the AC runs then
  showed no differential unity crossing and a 43 deg common-mode margin,
  where every other code gave about 100 deg and 60 deg. Fix: `.nodeset`
  guesses at VDD/2 on the TIA's inputs, outputs, mixer outputs and dump;
  code 6 then reads 99.0 deg and 59.9 deg like its neighbours.
- **Sequencer counts lost at coarse steps.** The synthesised sequencer on
  kit cells counted wrongly when ngspice took the benches' coarse steps:
  ready rose a count early at ss in the wakeup bench, and never rose in one
  wakeup start at ff and in the function bench at ss. The likely cause,
  not proven: ngspice accepts one step of several ns across a whole clock
  edge, so each latch of a flop is solved like a DC bistable and lands in
  either state. A 25 ns breakpoint
  guard, 1 ns breakpoints, gear, tighter reltol and trtol and a smaller
  chgtol did not cure it. Fix: the sequencer's RTL runs as logic inside
  ngspice through d_cosim and Verilator, with kit buffer cells on
  transistors between it and every pin and enable. With it, function at ss
  read ready at 13.50 us after pd fell and wakeup at ff 13.50 us (`signoff
  sim` of each at that corner). The logic's timing is left to the OpenROAD
  flow's static timing. The same miscount had spoiled the offset row: its
  3 sigma bound of -17.7 mV came from samples in which the macro was not
  awake. Rerun with signoff's settings and ready and cm_en saved, sample 10
  of that run (-17.3 mV) showed ready never rising and cm_en falling again
  inside the measurement window. With the sequencer under d_cosim the same
  30 samples give a bound of -5.86 mV to +5.64 mV (clean-clone `signoff
  run`, schematic), with no change to the circuit. Fix for the benches:
  every macro bench (gain, quadrature, offset, power, function, wakeup) now
  quits with an error when ready or the internal cm_en is below half the
  supply anywhere in its measurement window, and a known-answer case for
  each shows the error. The check also caught a run in which d_cosim could
  not load the logic (not yet built): ngspice went on without it, and the
  bench now fails where it would have printed a figure of a macro asleep.
- **Loops bench slow to find its operating points.** With the keeper's
  followers always on, the awake operating points of the loops bench
  failed gmin stepping. Switching the followers off when awake removed
  most of the failures, but 12 of 35 operating points at ff still need
  source stepping, and the bench takes about 2 min at ff against 52 s
  before (`signoff sim`, schematic). Not yet mended.

## Model bench

- **Core run without a time point in its supply window.** The model
  bench's core run failed at ss and ff with "meas avg out of interval",
  because a 3 us window for the supply current held no time point at a
  5 us maximum step. Fix: every window ends on a breakpoint of the bench's
  sources.
- **Output resistance read 8 MOhm on a 10 MOhm stand-in.** ngspice's
  `meas avg` cuts a window whose edges are not time points, so the 1 kHz
  signal leaked into the 4 nA step that measures the transconductor's
  output resistance. Fix: the held outputs are stepped apart, together and
  apart again before the sine starts, so a slow drift cancels, and a
  window-mark source puts time points on the edges. Other benches were
  not checked for the same truncation.
- **`tran` with an expression for its stop time.** `tran 1u {expr}` in a
  control block stopped with "TSTOP is invalid" and every figure came out
  empty. Fix: the stop time is a vector, passed as `$&t_stop`.
- **The sequencer's library not found in a command bench.** signoff
  replaces `$ROOT` in plain decks only, so in the model bench's own decks
  d_cosim looked for `$ROOT/build/...`, failed, and ngspice went on with
  the logic stuck at 0. Fix: the bench makes a link named `$ROOT` to the
  project in its run folder, and fails on any "cannot open", "failed" or
  "error" line of a run's log.

## Sequencer bench and flow

- **False failures from a race in the testbench.** A pd pulse ended
  exactly on a rising clock edge, so the bench read that edge inconsistently
  and reported 108 failures on correct RTL. Fix: every pd change sits a
  quarter period from any clock edge.
- **Route report lines not read.** The reader of the detailed router's DRC
  report rejected its tab-indented lines. The known-answer case caught it
  before a real run. Fix: leading tabs are allowed.
- **A failed count printed as empty.** `set -e` does not stop on a failed
  `$(...)` inside `echo`. Fix: every count is assigned to a variable
  before it is printed.

## Dual-phase mode

- **The Q copies lifted the boost loop over a shelf.** The loop gain has a
  shelf near 0 dB between 3 and 10 MHz. The Q copies' gate load on M2's
  gate raised it above unity, so the last crossing moved to about 5 MHz:
  54.8 deg with the Q pair off and 43.6 deg with it on, schematic at ff.
  Fix: five compensation MIM units instead of three, which puts the shelf
  2.8 dB under unity at ff. The earlier 87 to 89 deg had been read just
  below that shelf.
- **Latch-up spacing in the interdigitated groups.** Six M2 and copy
  devices between taps left n-diffusion more than 15 um from a p-tap
  (LU.2). Fix: a tap at the centre of each A B C C B A group.
- **Antenna ratios on the new enables.** The minimum gates on bias_en_q in
  the bias block (ratios 1214 and 1204) and the Q inverter of the
  transconductor (409) were reached only by long tracks. Fix: metal2
  risers to the driving diffusion, a kit diode on bias_en_q in the bias
  block, and the transconductor's bias_en_q column brought down beside the
  gate.
- **The core's power-down current was in its PMOS, not its NMOS.** Each
  minimum-length pfet_01v8 held off with the supply across it leaked 90 to
  100 nA per um at ff and 105 C: one in each of the six ladder gate
  drivers and one or two in the reference buffer, 645 to 835 nA a core,
  worst with ref high, a state the first figure never covered. Fix: those
  PMOS are 0.35 um long, and the extracted core leaks 46 nA (a deck
  outside the project, run once at ff).
- **Two reference buffer fingers broke metal3 spacing.** At L = 0.35 two
  1.68 um fingers gave a 0.64 um pitch, under the 0.79 um that the gate
  jump pads need, and 42 met3.2 errors. Fix: one 3.36 um finger.
- **A first leakage fix hid the antenna fault.** L = 0.5 on every driver
  device doubled the gate area on gain0, so with its diode removed the
  ratio fell to about 285, under the 400 limit, and the planted
  antenna_diode_missing copy was no longer caught. The final sizes keep
  the ratio at 585 without the diode.
- **Steps of 5 us misread the 120 deg segment.** On exact stand-ins the
  dual bench read 0.29 % of amplitude and 0.37 deg of phase error at
  120 deg with a 5 us step limit. Fix: steps of at most 1 us, which leave
  0.04 % and 0.05 deg.
