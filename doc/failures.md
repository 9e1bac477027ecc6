# Design failures

Each entry is a failure met while designing the first cut: what was seen,
its cause and the fix. Figures are from schematic runs.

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

## Benches and measurements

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
