.. ---------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and their covers
.. ---------------------------------------------------------------------------

========================
CRILA plan review record
========================

1 Scope
=======

The plan was reviewed twice before design work, by reading and by hand
calculation from the kit's model cards. Each finding below names the case that
fails, how serious it is, what was changed, and the bench, row or run that
covers it. Rows named in the last column are rows of ``signoff/crila.toml`` or
of the locked limits it includes.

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
     - offset row (30 samples at tt); unmet in the first cut (3 sigma
       bound -17.7 mV) and listed in signoff/pending.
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
     - Sequencer self-checking bench and reset test (not built yet, listed
       in signoff/pending).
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
     - Open. A minimum pd-high time after the supplies come up, or a
       self-ending precharge, is still to be chosen.
     - Listed in signoff/pending; a wakeup start from a supply ramp with
       every capacitor empty is still to be added.
   * - S2
     - At ss the interferer (1.6 uA peak) and a 3-sigma transconductor
       offset (1.2 uA) exceed what an NMOS ladder carries one way, so the
       ladder clips on peaks.
     - Serious
     - The CMOS ladder of R3 has no one-way limit.
     - divider_full_current row: ratio error at +/-3.2 uA at every corner.
