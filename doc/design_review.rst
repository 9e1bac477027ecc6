.. ---------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and their covers
.. ---------------------------------------------------------------------------

========================
CRILA plan review record
========================

1 Scope
=======

The plan was reviewed twice before design work, by reading and by hand
calculation from the kit's model cards. The first cut was then reviewed by
running its benches and reading its block files, and the plan for the
corners, the layout and the model once more by reading. Each finding below
names the case that fails, how serious it is, what was changed, and the
bench, row or run that covers it. Rows named in the last column are rows of
``signoff/crila.toml``, ``signoff/crila_core.toml`` or of the locked limits
they include.

2 First review
==============

The table lists the ten findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At ss, 1.62 V, -40 C the level-shift follower puts the follower drain
       above what the PMOS source allows, the boost loop gain collapses and
       every gain row fails.
     - Serious
     - LVT level shifter with its body effect counted, regular-Vt shunt
       device, uncascoded long-channel PMOS source.
     - transconductor bench prints both headroom margins at every corner,
       judged by the rows transconductor_headroom_pmos and
       transconductor_headroom_m1 (at least 50 mV each); least figures
       214 mV and 102 mV on the schematic.
   * - R2
     - The offset noise gain is 1 + Rf/(3.05 R), not 2, so a small ladder
       unit multiplies the OTA offset past 10 mV at 3 sigma.
     - Serious
     - Ladder unit near 16 kOhm at typical and an OTA offset of at most
       0.8 mV sigma.
     - offset row (30 samples at tt). The first cut read a 3 sigma bound
       of -17.7 mV from samples that never woke (V1, V2); with the core
       extracted the bound is -3.48 to +3.22 mV.
   * - R3
     - An NMOS ladder with gates at a rail has about 0.17 V of overdrive at
       ss and clips one way near 1.4 uA.
     - Serious
     - The ladder unit is an NMOS and a PMOS in parallel, each with its gate
       at a rail. The PMOS carries the current that the NMOS pinches off, so
       the one-way limit is gone and the division stays exact.
     - divider_full_current row at every corner; gain rows at ss.
   * - R4
     - With vcm floating in power-down the pins decay towards 0 V and the
       first wake-up rails the outputs.
     - Serious
     - An always-on keeper of at most 100 nA holds vcm_in; the CMFB
       reference has its own divider; benches start from the power-down
       operating point.
     - wakeup row (three starts, pins 50 mV low among them);
       powerdown_current row includes the keeper.
   * - R5
     - A cosine input starts at its peak, and its decay through the coupling
       network is chopped into false quadrature output.
     - Serious
     - Every sine starts at a zero crossing; 90 and 270 degrees are set from
       the measured pin phase.
     - quadrature bench prints the pin phase it used.
   * - R6
     - A series isolation resistor after the feedback tap carries the
       off-chip filter's charging current and reads the pin average low.
     - Serious
     - No series resistor; the second stage drives the pads inside the loop
       and Rf and the CMFB sense at the pins.
     - dm_loop and cm_loop rows with 10 pF pads, the loops bench probing
       between the output stage and the pins; wakeup start with the filter
       capacitors discharged.
   * - R7
     - If pd clears only the outputs, a short pd pulse brings ready back
       before anything has settled.
     - Moderate
     - Every flop is cleared asynchronously by pd; pd must be high while the
       supplies ramp.
     - sequencer bench: the self-checking testbench (a pd pulse shorter
       than a clock from every state, the clock stopped mid-sequence, pd in
       every state) and the reset test in Icarus; the same testbench on the
       OpenROAD flow's final netlist (row sequencer_gate_level).
   * - R8
     - At code 0 the dumps join only each other, so the DC sources'
       common-mode mismatch drives the transconductor outputs to a rail.
     - Moderate
     - The joined dump node is tied to vcm_in by a 200 kOhm res_high_po
       keeper, which carries common-mode current only.
     - gain bench steps the code from 0 to 7 and back to 0 while awake.
   * - R9
     - A running 1 MHz clock through the sequencer's kit cells makes the
       gain runs take hours.
     - Moderate
     - Every bench but wakeup, startup and the sequencer's own gives the
       clock a fixed count of 18 cycles, so it stays low from about two
       cycles after ready. In simulation the sequencer's RTL runs inside
       ngspice through d_cosim behind kit buffer cells, so its count does
       not depend on the time step.
     - CI time per bench, recorded in the README.
   * - R10
     - A narrow resistor unit has a large head and poor matching.
     - Moderate
     - Rdeg and Rf are strings of one res_high_po unit, 1.41 um by 7.47 um
       (2 kOhm).
     - gain rows.

3 Second review
===============

The table lists the cases of the second review that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - After the first power-up the keeper needs about 1.6 s to charge the
       two 100 nF coupling capacitors, so ready rises while the pins are
       still near 0 V and the output is not valid.
     - Serious
     - In power-down a switch in each input half ties the pin to vcm_in,
       and pd must stay high for 2 s after the supplies first settle.
     - wakeup bench, fifth start: supplies ramped with every capacitor
       empty, pd high for 2 s, then the wakeup_ready and
       wakeup_common_mode rows; the bench prints the pins' error at
       wake-up (precharge_pin_error_mv).
   * - S2
     - At ss the interferer (1.6 uA peak) and a 3-sigma transconductor
       offset (1.2 uA) exceed what an NMOS ladder carries one way, so the
       ladder clips on peaks.
     - Serious
     - The CMOS ladder of R3 has no one-way limit.
     - divider_full_current row: ratio error at +/-3.2 uA at every corner.

4 Review of the first cut
=========================

The first cut's benches were run at every corner and its block files were
read line by line. The table lists the ten findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The sequencer's kit flops on transistors miscount under ngspice's
       time steps, so function at ss, wakeup at ff and ten offset samples
       measured a macro that never woke.
     - Serious
     - The sequencer's RTL runs inside ngspice through d_cosim and
       Verilator, behind kit buffer cells on transistors at every pin and
       enable.
     - Every macro bench at every corner and at the crossings prints its
       figures from a woken run (the check of V2).
   * - V2
     - Benches printed figures from runs in which ready never rose or
       cm_en fell again.
     - Serious
     - Every macro bench quits with an error when ready or cm_en is below
       half the supply anywhere in its measurement window.
     - Known-answer cases in ``tests/cases`` with ready never rising or
       falling late, and cm_en dropping, for each macro bench.
   * - V3
     - Offset had little margin once every sample woke (3 sigma bound
       about 5.9 mV).
     - Serious
     - Input pair three times larger (96/4 a half), cascodes 8/2, lighter
       CMFB mirror.
     - offset row, 30 samples at tt, every one awake.
   * - V4
     - In power-down at ff, 105 C, 1.98 V about 44 nA of leakage lifted
       vcm_in and the pins 132 mV above VDD/2.
     - Serious
     - Weak-inversion push-pull follower keeper from a PMOS-string
       midpoint; a series switch cuts the transconductor's leakage.
     - powerdown bench prints vcm_in_error_mv and pin_error_mv; wakeup
       starts with the pins 50 mV low and 50 mV high.
   * - V5
     - MIM capacitors of 77, 55, 45 and 31.6 um cannot be drawn by the
       kit's generator.
     - Serious
     - Arrays of units of at most 30 um, bottom plates on outputs, vss or
       the compensation copy of nbias, and their capacitance among the
       loads.
     - loops rows; LVS of the drawn core.
   * - V6
     - The beta multiplier's resistor was 1 um wide, a width the kit does
       not make.
     - Moderate
     - 1.41 um wide, 56.86 um long.
     - LVS of the drawn core for the core's resistors; every res_high_po
       in the project was read and is 0.35, 0.69 or 1.41 um wide.
   * - V7
     - The isolated p-wells over deep n-well and the keeper's n-wells
       had no junctions in the schematic.
     - Moderate
     - Each deep n-well is tied to its own p-well and carries the kit's
       deep n-well to substrate diode; the keeper's n-wells carry the
       kit's n-well diode. The p-well to deep n-well model of the kit made
       the matrix singular (see the failure notes).
     - transconductor bench and boost_loop row.
   * - V8
     - The start-up bench judged settling against its own final value,
       so a dead bias passed.
     - Moderate
     - Both bias currents are judged against a 3.0 to 8.5 uA band at the
       end of each window, and the bench quits outside it.
     - Known-answer cases with a dead bias and a bias too high, which
       must fail.
   * - V9
     - The on-chip bias resistance loads the sensor divider, so the pins
       read up to 0.81 % low.
     - Moderate
     - None in the circuit; the model must carry the input resistance.
     - model bench, row rs_recovery: the model carries the measured Rb, and
       Rs is recovered with the nominal 1 MOhm loading corrected.
   * - V10
     - The common-mode loop had 58.0 deg at ff against 55 deg.
     - Moderate
     - A 16 kOhm Miller zero resistor and a lighter CMFB mirror first. On
       the extracted core the margin was then set by the CMFB amplifier's
       own poles, so its tail went to 2.5 uA, its mirror to 0.5/2, Rcm to
       70 kOhm and Ccm to 16.2 pF, and ready was moved 2 cycles later for
       the slower common-mode settling.
     - cm_loop row on the extracted core at every corner (68.6 deg at ff,
       71.7 at tt, 73.2 at ss) and at the crossings (doc/crossings.md);
       wakeup_common_mode row. The crossings at -40 C still give no loops
       figure and stand open in signoff/pending.

5 Review of the plan for corners, layout and the model
======================================================

The table lists the five findings of the review of the plan for this
work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The loops bench built its own core and broke the loops where the
       extracted core, which is flat, has no node to break.
     - Serious
     - The core has separate ports for the OTA's output stage (drvp,
       drvn) and for the node where Rf, the CMFB sense and the pad meet
       (outp, outn), labelled apart in the layout and joined in
       ``crila.sp``.
     - dm_loop, cm_loop and boost_loop rows on the extracted core.
   * - W2
     - LVS refuses the wire-load capacitors that sat inside the core's
       blocks.
     - Serious
     - Block files hold kit devices only. The divider's and the OTA's
       wire loads and bottom plates sit in loads subcircuits that their
       block benches place beside them by flattened net names; the
       macro benches simulate the core's extraction.
     - LVS of the drawn core; ``tests/loads_paths.py`` fails when a load
       lands on no net or a drawn block is simulated from its schematic
       without its loads.
   * - W3
     - A fault inside a block moves the model and the transistors
       together, so agreement cannot catch it.
     - Serious
     - The model's fault is a slip in the level above, which the whole
       macro shows and the model's block runs do not.
     - The planted fault transconductor_outputs_crossed (the transconductor
       outputs crossed into the core in the macro's wiring), caught by
       model_agreement at about 200 %.
   * - W4
     - The keeper is weakest at ff, 105 C, 1.62 V, and no run tried it.
     - Moderate
     - The crossings include that corner with the powerdown and wakeup
       benches.
     - ``doc/crossings.md``.
   * - W5
     - The first power-up from empty coupling capacitors had no way out
       of the pending list.
     - Moderate
     - Precharge switches and a stated pd-high time of 2 s (S1).
     - wakeup bench, fifth start.


6 Review of the built macro
===========================

The macro with its core drawn was reviewed once by reading its netlists,
benches, scripts and run folders, by single bench runs and by a second
testbench around the model. The table lists its eleven findings. X2, X3 and
X10 concern the model's own tests and range, which belong to the views of
the hard macro and stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - The transconductor, OTA and model core benches took their bias from
       an ideal 5 uA, where the bias block gives 3.5 uA at ss and 7.5 uA at
       ff. At the real currents the follower cascode kept 20.6 mV at ff, and
       the model's awake current was 20 % off at ss and ff.
     - Serious
     - Every block bench and the model's core run take their bias from
       crila_bias. The follower cascode and its replica are 16/1 and the
       lift resistor 70 kOhm.
     - Rows transconductor_headroom_pmos, transconductor_headroom_m1 and
       transconductor_headroom_cascode (at least 50 mV each, worse side);
       the OTA bench's figures at each corner; the model bench's awake
       current (138.6 uA at ss against 138 uA on transistors).
   * - X2
     - The model's agreement row passes with a wrong pole, lag, offset or
       current, and the model has no test of its own.
     - Serious
     - None yet.
     - Open: ``model_tests`` in ``signoff/pending``.
   * - X3
     - The model is linear and unbounded, so an interferer cannot move its
       interferer row.
     - Serious
     - None yet.
     - Open: ``model_range`` in ``signoff/pending``.
   * - X4
     - The core's own row judges the kit's resistor corner, and 57 units of
       Rf would pass at ff.
     - Serious
     - The locked row stays. The core bench also reads Rf from a 50-unit
       replica of the string in the same run.
     - Row core_gain_own_rf (+/-0.2 dB) in ``signoff/crila_core.toml``;
       the ladder-double and replica cases of the core bench.
   * - X5
     - Magic's antennacheck found 16 violations in the drawn core, ratios
       up to 2548 against 400.
     - Serious
     - A jump to metal4 beside each gate reached only by a long metal3
       track, and a kit diode on each port that meets only gates.
     - ``make layout`` runs the check on every drawn cell and fails on a
       violation (0 in each of the three); the planted fault
       antenna_diode_missing; ``tests/antenna.sh``.
   * - X6
     - The core bench drove the core from ideal currents and loaded it with
       the pads alone.
     - Moderate
     - The core bench drives the core through the bias block and the
       transconductor, with the pins on their 1 MOhm bias, and loads each
       output with 160 kOhm into 100 nF.
     - Row core_gain_code7 and core_gain_own_rf.
   * - X7
     - The Cs and Cc arrays were not interleaved: their p and n centroids
       lay 68 um and 39 um apart.
     - Moderate
     - Each array in rows of its own with A B B A units.
     - Centroids read from the extraction, in the datasheet's layout
       section (every pair now coincides).
   * - X8
     - Spines were ordered by name, so ref and phi_n ran beside inp_i
       (16.4 fF from phi_n), and the input pair had no dummies.
     - Moderate
     - Spines grouped by kind with vss between the switching and the
       signal nets and vdda before the bias nets; a rail in every channel
       that mixes the two kinds; a dummy at each end of the input pair.
     - Coupling read from the extraction, in the datasheet's layout
       section (phi_n to inp_i 0.41 fF); the offset row.
   * - X9
     - The loops bench printed nothing at the four crossings at -40 C.
     - Moderate
     - The boost loops are opened on the block itself through its split
       drain and sense ports, and the drawn transconductor's own boost
       bench judges them on its extraction. The loops bench tries six
       solver settings at each code and refuses an operating point whose
       pins or output common mode are off.
     - Rows dm_loop, cm_loop and boost_loop at every corner and crossing
       (``doc/crossings.md``); row transconductor_boost_loop of
       ``signoff/crila_transconductor.toml``; the loops_pins_off case.
   * - X10
     - The model's core run held vcm at VDD/2 in power-down, where the
       macro pulls it to vss.
     - Moderate
     - The model's core run takes vcm, vcm_in and ibn_ota from the bias
       block, asleep and awake.
     - The model's power-down current beside the powerdown bench's is
       compared in no row yet: open with ``model_tests``.
   * - X11
     - The reset test counted unknown outputs only while pd was high, so a
       counter left out of the clear passed it.
     - Moderate
     - The reset test also counts unknowns for 20 cycles after pd falls.
     - The copy sequencer_count_unreset among the sequencer's test cases
       (80 unknowns); row sequencer_reset.

7 Review of the plan for the dual-phase mode
============================================

The plan for the quadrature channel was reviewed before it was built, by
working its loads, sequences, budgets and rows through concrete cases. The
table lists its six findings. Y4 and Y6 concern the assembled macro and the
model's range, which stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - Y1
     - The Q copies hang on M2's gate, the boost loop's second pole, and
       raise its capacitance about 1.4 times with the copy saturated and
       1.6 times with it disabled in triode. The plan had checked that load
       only for its gain shift.
     - Moderate
     - The boost loop's margin is judged in both dual states at every
       corner, and each row reads the worse mode.
     - Row transconductor_boost_loop (boost bench, both states of
       bias_en_q); row boost_loop of the macro (loops bench, code 0 with
       dual low and code 1 with dual high); the loops cases
       loops_boost_dual_worse and loops_boost_single_worse.
   * - Y2
     - With the Q OTA off and its code following the pins, the Q ladders,
       Rf and the discharged Q filter capacitors load the dump keeper at
       about 150 kOhm, which moves the I channel's TIA inputs by about
       0.19 V at a first power-up in dual low. The plan also had the two
       cores share a dump node that the core has no port for.
     - Serious
     - The Q core's gain bits are code 0 while the latched dual is low, so
       its ladders isolate its TIA. Each core keeps its own dump keeper.
     - The wakeup bench's first power-up in dual low and in dual high; the
       gain rows in dual low with the Q core present; the sequencer bench's
       gated gain bits.
   * - Y3
     - A dual flop cleared by pd reads 0, so the Q channel never wakes, and
       a flop exempt from the clear has no clock in power-down and is
       unknown at first power-up. Nothing drove the Q core's bias enable.
     - Serious
     - dual is held by a kit latch, transparent while pd is high and exempt
       from the clear. The sequencer gives bias_en_q and cm_en_q, and every
       dual run is refused while cm_en_q is low.
     - The sequencer bench's dual cases and the reset test; the copies
       sequencer_dual_cleared, sequencer_dual_clocked and
       sequencer_dual_open_awake; the known-answer cases dual_q_never,
       power_q_never and wakeup_quadrature_never.
   * - Y4
     - The sequencer's kit cells leak about 0.25 to 0.33 uA at 105 C and
       1.98 V, which would put a power-down row on both supplies over 1 uA.
     - Moderate
     - The assembled macro's row is the vdda current, with vddd printed
       beside it.
     - Open with the assembled macro (macro_assembly in
       ``signoff/pending``). The powerdown bench of the macro already
       prints both supplies in both states of dual.
   * - Y5
     - At a 0.2 dB channel match the amplitude at 120 deg is 1.75 % off
       against a 1 % row, and 1 mV of offset on Y costs 0.73 deg at the
       smallest input.
     - Moderate
     - Offsets are subtracted, the input is 3.6 mVpp, the amplitude is
       judged against the I channel's own in-phase reading, and the
       channels must match within 0.1 dB.
     - The dual bench's rows; the known-answer cases dual_q_gain_low (with
       offsets on both channels), dual_q_leak and dual_mode_high.
   * - Y6
     - An interferer of 3.2 mV peak with a 3-sigma chopped offset of 2.4 mV
       reaches about 2.65 uA in the ladders at ss, while the model took only
       the transconductor's range and the TIA's swing.
     - Moderate
     - The model takes the ladders' compression from a current sweep at
       each corner.
     - Open with the model's range (model_range in ``signoff/pending``).
       The ladder itself is judged at 3.2 uA by row divider_full_current.
