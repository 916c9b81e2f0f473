Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked cases by hand on the kit's model cards, and the device
figures they quoted were then checked on single kit devices in ngspice. A second reading of the
plan and the specification added DR11. Every finding below was accepted.

The last column names the bench or test that covers each finding. Where the part that a finding
guards is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A divider of plain pfet_01v8 diodes at VEB1/2 carries femtoamps, so vdiv would take
       milliseconds to seconds to settle and the simulator's gmin would set its DC value.
     - blocking
     - pfet_01v8_lvt diodes, each in its own well. A capacitive divider alone could not cancel
       the VBE pair's gate charge, so a matched resistor string is switched onto vdiv by a
       timer during start-up and then draws nothing.
     - startup bench (vdiv_error_mv at 500 us, every corner and both temperature ends). The
       divider current at fast and 70 C (2.2 nA) comes from a block run outside CI. In that run
       vdiv stays within 1 mV of ve1/2 from 300 us on at every corner but slow and 0 C, where it
       peaks at -1.05 mV at 307 us and is back within 1 mV by 320 us.
   * - DR2
     - A source follower in the output leg leaves no headroom at 1.62 V and 0 C, so the CTAT
       current collapses and Vref falls near 528 mV.
     - blocking
     - No follower. The VBE amplifier drives the gates of M4 and M5, and M4's drain sits on R2.
     - op prints m4_vsd_mv at every corner; vref_corners, psrr and stb_vbe at slow.
   * - DR3
     - With the kit's pfet thresholds near -1 V, vg falls to about 0.28 V at the slow corner,
       below the error pair's source, and the loop gain collapses.
     - blocking
     - 0.2 V degeneration drop, mirror units of W/L = 20, long narrow error pair.
     - op prints vg_pair_mv and err_tail_mv at every corner; stb_core at every corner and
       both temperature ends.
   * - DR4
     - The VBE amplifier's tail has no room, and any undegenerated pfet on vg carries
       hundreds of times its share.
     - serious
     - Every pfet on vg or vg2 is a degenerated unit. The VBE tail is undegenerated and fed
       from its own bias chain.
     - op prints vbe_tail_mv and vbe_ceiling_mv at every corner. The cross corner is not run
       yet.
   * - DR5
     - The kit's pnp gives dV of about 115 mV and VEB1 of about 0.71 V, not the textbook
       figures, so first-cut resistor ratios from VT ln(nm) put Vref near 629 mV.
     - serious
     - Ratios set from a sweep of the kit's pnp at the planned currents. The model takes dV
       and VEB1 from the core's own simulation.
     - tc and op at tt (vref_typ). The model is not built yet.
   * - DR6
     - A start-up bench can pass a dead or creeping reference, and DC benches can read a
       false operating point.
     - serious
     - The final value comes from a .op of the same deck and must lie within 3 % of 600 mV,
       the transient must end within 0.1 % of it and still. Every small-signal bench checks its
       operating point before it prints.
     - known-answer tests of the settling time (flat trace, logarithmic creep, 50 us
       exponential); every bench's operating-point check. A planted femtoamp divider is not
       built yet.
   * - DR7
     - The model would use the wrong resistor temperature coefficient (-1.47e-3/K instead of
       -2.47e-3/K at 2 kOhm/sq) and misplace the predicted silicon figure.
     - serious
     - Coefficients read from the kit's card at each resistor corner. The CTAT weight is
       centred between the simulated and predicted figures.
     - not run yet, the model is not built.
   * - DR8
     - The resistor tally is 37 to 78 MOhm, not 20, once every pfet on vg carries the same drop.
     - serious
     - Tally restated leg by leg at 0.2 V.
     - the datasheet's resistor count, from the netlists (188 equal segments and two trims,
       about 38 MOhm).
   * - DR9
     - The limits imply about 130 simulations a run, each with a start-up transient.
     - serious
     - Count restated, slow benches given their minutes.
     - the wall time of a whole CI run, recorded in the README.
   * - DR10
     - The mismatch budget is about 0.37 %, and 30 samples cannot show the 0.4 % stretch.
     - serious
     - Budget restated. The stretch is claimed only from the model and a 300-sample run.
     - sigma_mean row from 30 samples (0.373 % at tt). The model and the 300-sample run are
       not built yet.
   * - DR11
     - The rows that the specification places on the extracted core (sigma/mean, both
       temperature coefficients, 100 Hz rejection, 1 kHz noise) are judged on schematics.
       A schematic at 45 ppm/C could pass while the extracted core gives 55 ppm/C.
     - serious
     - Once the core, the error amplifier and the output mirror are drawn, the whole-circuit
       rows run with their extracted netlists in place of the schematics, and a missing netlist
       fails. Until then those rows carry a pending row of their own.
     - not built yet, the drawn cells do not exist.
