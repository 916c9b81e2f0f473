Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked cases by hand on the kit's model cards, and the device
figures they quoted were then checked on single kit devices in ngspice. A second reading of the
plan and the specification added DR11. A review of the first whole circuit, which simulated
supply events and crossings on it, added DR12 to DR17. Every finding below was accepted.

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
     - The whole-circuit rows run with gm_core, gm_ota_err and gm_outmirror extracted from
       their layouts in place of the schematics, and a missing layout fails the row.
     - every row of signoff/gainmatch.toml, whose drawn cells carry their layout; the analog
       configuration of each drawn cell (DRC, LVS, its vref_cell row).
   * - DR12
     - The divider's equaliser never runs again after a supply dip, and on a 10 ms ramp its
       timer runs out before the VBE amplifier has room. At slow, a 50 us dip to 0.5 V left
       vdiv 4.7 mV off 1 ms after the supply returned, and a 10 ms ramp left Vref outside 1 %
       for 4.6 ms after the ramp.
     - blocking
     - The timer charges only while the VBE loop regulates, from a copy of the current in the
       vdiv side of its pair, against a leak that holds it at the few nanoamps of a loop at its
       limit, and the start-up cell's kick empties it whenever the core current collapses.
     - supply_dip at every corner (dips to 1.0, 0.5 and 0 V: dip_recovery, dip_late, dip_vdiv);
       make ramp, recorded in Records of the long runs (start from a 10 ms supply ramp), where
       the slow corner is still missed.
   * - DR13
     - The start-up cell releases at the leakage of a zero-gate native sink, so after a dip at
       slow the core sat at 12 mV of Vref with the kick off, and at tt a drop-out to 0 V took
       553 us to recover.
     - serious
     - A sink of about 40 MOhm releases the kick at about a quarter of the nominal current.
     - supply_dip at every corner (dip_recovery).
   * - DR14
     - The headroom margins, the loop gains and the divider error are printed but gate nothing,
       and a collapsing loop gain raises the phase margin, so pm_core cannot catch it.
     - serious
     - Rows of the project's own for every margin, each loop's gain (at most 6 dB under its
       typical value) and the divider error.
     - margin_* rows (op), gain_core and gain_vbe (stb_core, stb_vbe), startup_vdiv, at every
       corner.
   * - DR15
     - Supply rejection at 100 Hz is 40.6 dB at sf, 1.62 V, 0 C, and mismatch samples there
       give 40.1 to 40.8 dB.
     - serious
     - The path was found (see the design notes) and mended: the VBE amplifier now drives an
       nfet into a diode unit at vg2, and its pair has a lower VSG. The sf crossing is a fourth
       corner of the sign-off configuration.
     - psrr_100hz and psrr_margin (at least 46 dB) at every corner, the crossing included;
       make crossings, recorded in Records of the long runs (crossings).
   * - DR16
     - R1 and R3 set the PTAT gain but lie in different drawn cells, so they cannot share a
       common centroid, and each 1 % of ratio gradient moves Vref by about 2.6 mV.
     - serious
     - R1 moves into gm_outmirror, where R1, R2 and R3 are one interdigitated array with end
       dummies.
     - LVS of gm_outmirror (signoff/gm_outmirror.toml); the rows of signoff/gainmatch.toml on
       the extracted cells.
   * - DR17
     - The op bench's .op lands on a false root in 7 of 300 mismatch samples at tt while the
       transient of the same sample settles normally, so the 300-sample run gives no sigma/mean.
     - serious
     - The op bench's figures come from the settled end of the supply-ramp transient. The psrr,
       stability and noise benches print only when their .op agrees with that end within 0.1 %.
     - make mismatch, with a figure from every one of 300 samples, recorded in Records of the
       long runs (mismatch).
