Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked cases by hand on the kit's model cards, and the device
figures they quoted were then checked on single kit devices in ngspice. A second reading of the
plan and the specification added DR11. A review of the first whole circuit, which simulated
supply events and crossings on it, added DR12 to DR17. A review of the signed-off block with its
core drawn added DR18 to DR21 and DR27 to DR28, and a review of the plan for the sags, paused
ramps and power-down added DR22 to DR26, and a review of the landed power-down and hold circuit,
which simulated sags, a paused ramp and a slow descent on it, added DR29 to DR31. Drawing the
whole block added DR32 to DR35, each found in the run that its row names, and a reading of the
documents added DR36. Every finding below was accepted.

The last column names the bench, test or run that covers each finding, with its result. Unless
a row names another run, the figures of DR1 to DR17 come from ``signoff run
signoff/gainmatch.toml`` on commit 50d3988, those of DR18 to DR28 from the same command in
the CI run on commit 59b7069, and those of DR29 to DR31 from the CI run on commit 5b7e60a, all
with the three drawn cells extracted.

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
     - startup_vdiv row at every corner and both temperature ends: at most 0.59 mV (limit 1),
       and at most 0.37 mV at every crossing (make crossings on 52fe798). The model bench's
       divider block prints the divider's current at each point, 2.19 nA at fast and 70 C
       (0.7 % of I1).
   * - DR2
     - A source follower in the output leg leaves no headroom at 1.62 V and 0 C, so the CTAT
       current collapses and Vref falls near 528 mV.
     - blocking
     - No follower. The VBE amplifier drives the gates of M4 and M5, and M4's drain sits on R2.
     - margin_m4 at every corner (least 1019 mV at slow); vref_corners (598.08 to 600.05 mV),
       psrr and stb_vbe at every corner.
   * - DR3
     - With the kit's pfet thresholds near -1 V, vg falls to about 0.28 V at the slow corner,
       below the error pair's source, and the loop gain collapses.
     - blocking
     - 0.2 V degeneration drop, mirror units of W/L = 20, long narrow error pair.
     - margin_vg_pair and margin_err_tail at every corner (least 210 and 170 mV); stb_core at
       every corner and both temperature ends (phase margin at least 60.7 deg, gain_core at
       least 36.5 dB).
   * - DR4
     - The VBE amplifier's tail has no room, and any undegenerated pfet on vg carries
       hundreds of times its share.
     - serious
     - Every pfet on vg or vg2 is a degenerated unit. The VBE tail is undegenerated and fed
       from its own bias chain.
     - margin_vbe_tail, margin_vbe_pair and margin_vbe_driver at every corner (least 287,
       484 and 223 mV); make crossings on 52fe798, where the VBE margins stay at least 287, 412
       and 223 mV.
   * - DR5
     - The kit's pnp gives dV of about 115 mV and VEB1 of about 0.71 V, not the textbook
       figures, so first-cut resistor ratios from VT ln(nm) put Vref near 629 mV.
     - serious
     - Ratios set from a sweep of the kit's pnp at the planned currents. The model takes dV
       and VEB1 from the core's own simulation.
     - model_vref at every corner and both temperature ends: the model's dV, taken from the
       pnp block, is within 2 uV of the core's and its Vref within 0.26 mV of the transistors'
       (limit 3 mV); vref_typ 600.02 mV.
   * - DR6
     - A start-up bench can pass a dead or creeping reference, and DC benches can read a
       false operating point.
     - serious
     - The final value comes from a .op of the same deck and must lie within 3 % of 600 mV,
       the transient must end within 0.1 % of it and still. Every small-signal bench checks its
       operating point before it prints.
     - known-answer tests of the settling time (flat trace, logarithmic creep, 50 us
       exponential), all passing; every bench's operating-point check. The planted divider
       faults are a lower piece with its well on vdd (caught by vref_typ) and a divider hung on
       vr1 (caught by model_vref). A femtoamp divider was not planted: the equaliser sets vdiv
       at every start, so a divider that cannot move would pass every bench of a few
       milliseconds.
   * - DR7
     - The model would use the wrong resistor temperature coefficient (-1.47e-3/K instead of
       -2.47e-3/K at 2 kOhm/sq) and misplace its figure with the coefficient.
     - serious
     - Coefficients read from the kit's card at each resistor corner. The CTAT weight is
       centred between the simulated and predicted figures.
     - tests/test_model.py (R(70 C)/R(25 C) = 0.894 and R(0 C)/R(25 C) = 1.063 at 2 kOhm/sq,
       and the card's line parsed at each resistor corner), passing. The CTAT weight is now
       centred: tc_typ_30 (28.6 ppm/C as simulated at tt) and tc_silicon_typ (28.5 ppm/C from the
       model_tc bench with the coefficient), both at most 30, in the CI run on 59b7069.
   * - DR8
     - The resistor tally is 37 to 78 MOhm, not 20, once every pfet on vg carries the same drop.
     - serious
     - Tally restated leg by leg at 0.2 V.
     - the datasheet's resistor count, from the netlists: 141 equal res_xhigh_po_1p41
       segments and two fractional segments, and 143 narrow segments in the divider and start-up cell.
   * - DR9
     - The limits imply about 130 simulations a run, each with a start-up transient.
     - serious
     - Count restated, slow benches given their minutes.
     - the wall time of a whole CI run, recorded in the README; the model bench's block runs go
       through $SIGNOFF_HEADER and take about 12 s of each model run of about 70 s.
   * - DR10
     - The mismatch budget is about 0.37 %, and 30 samples cannot show the 0.4 % stretch.
     - serious
     - Budget restated. The stretch is claimed only from the model and a 300-sample run.
     - sigma_mean row from 30 samples (0.290 % at tt); make mismatch on fec42d4 and on 52fe798
       (0.349 % and 0.372 %, two independent sets of draws); make model on 50d3988, which prints
       each term's sigma and 0.366 % in all.
   * - DR11
     - The rows that the specification places on the extracted core (sigma/mean, both
       temperature coefficients, 100 Hz rejection, 1 kHz noise) are judged on schematics.
       A schematic at 45 ppm/C could pass while the extracted core gives 55 ppm/C.
     - serious
     - The whole-circuit rows run with gm_core, gm_ota_err and gm_outmirror extracted from
       their layouts in place of the schematics, and a missing layout fails the row.
     - every row of signoff/gainmatch.toml, whose drawn cells carry their layout, all met; the
       analog configuration of each drawn cell (DRC, LVS, its vref_cell row), each SIGNOFF PASS
       in the CI run on 2c0dc32 (Vref 598.05 to 600.07 mV).
   * - DR12
     - The divider's equaliser never runs again after a supply dip, and on a 10 ms ramp its
       timer runs out before the VBE amplifier has room. At slow, a 50 us dip to 0.5 V left
       vdiv 4.7 mV off 1 ms after the supply returned, and a 10 ms ramp left Vref outside 1 %
       for 4.6 ms after the ramp.
     - blocking
     - The timer charges only while the VBE loop regulates, from a copy of the current in the
       vdiv side of its pair, against a leak that holds it at the few nanoamps of a loop at its
       limit, and the start-up cell's kick empties it whenever the core current collapses.
     - supply_dip at every corner, dips to 1.0, 0.5 and 0 V: recovery at most 87 us, Vref within
       0.046 % and vdiv within 0.28 mV 2 ms later. make ramp, recorded in Records of the long
       runs (start from a 10 ms supply ramp): met at tt, missed at slow (Vref 0.157 % off on
       52fe798), no figure at fast; listed in signoff/pending.
   * - DR13
     - The start-up cell releases at the leakage of a zero-gate native sink, so after a dip at
       slow the core sat at 12 mV of Vref with the kick off, and at tt a drop-out to 0 V took
       553 us to recover.
     - serious
     - A sink of about 40 MOhm releases the kick at about a quarter of the nominal current.
     - supply_dip at every corner (dip_recovery at most 87 us, at slow after a dip to 0.5 V).
   * - DR14
     - The headroom margins, the loop gains and the divider error are printed but gate nothing,
       and a collapsing loop gain raises the phase margin, so pm_core cannot catch it.
     - serious
     - Rows of the project's own for every margin, each loop's gain (at most 6 dB under its
       typical value) and the divider error.
     - margin_* rows (op), gain_core and gain_vbe (stb_core, stb_vbe), startup_vdiv, at every
       corner, all met (datasheet, rows of the project's own).
   * - DR15
     - Supply rejection at 100 Hz is 40.6 dB at sf, 1.62 V, 0 C, and mismatch samples there
       give 40.1 to 40.8 dB.
     - serious
     - The path was found (see the design notes) and mended: the VBE amplifier now drives an
       nfet into a diode unit at vg2, and its pair has a lower VSG. The sf crossing is a fourth
       corner of the sign-off configuration.
     - psrr_100hz and psrr_margin (at least 46 dB) at every corner, the crossing included: least
       57.5 dB at sf_cold. make crossings on 52fe798, recorded in Records of the long runs
       (crossings): least 57.5 dB.
   * - DR16
     - R1 and R3 set the PTAT gain but lie in different drawn cells, so they cannot share a
       common centroid, and each 1 % of ratio gradient moves Vref by about 2.6 mV.
     - serious
     - R1 moves into gm_outmirror, where R1, R2 and R3 are one interdigitated array with end
       dummies.
     - LVS of gm_outmirror (signoff/gm_outmirror.toml), matched in the CI run on 2c0dc32; the
       rows of signoff/gainmatch.toml on the extracted cells, all met.
   * - DR17
     - The op bench's .op lands on a false root in 7 of 300 mismatch samples at tt while the
       transient of the same sample settles normally, so the 300-sample run gives no sigma/mean.
     - serious
     - The op bench's figures come from the settled end of the supply-ramp transient. The psrr,
       stability and noise benches print only when their .op is a running core with the
       equaliser let go, and the benches that start from the .op take the ramp instead where it
       is not.
     - make mismatch on 52fe798, with a figure from every one of 300 samples, recorded in Records
       of the long runs (mismatch).
   * - DR18
     - A sag that leaves the core running (1.2 V for 200 us at slow) winds the VBE amplifier's
       output up on its capacitor, and when the supply returns Vref peaks at 800 mV at slow and
       near 1 V at typical.
     - blocking
     - A limit detector compares the output nfet's source with that of a sixth-scale replica
       whose drain sits on vdd. The detector or the kick starts a hold of about 25 us that pulls
       the drive node to the output nfet's threshold (DR22).
     - windup_peak (supply_sag, 400 us at 1.2 V) at tt, slow and sf_cold: at most 1.88 %
       (limit 3). limit_fires: the detector asserted in every such sag. The planted fault
       discharge_gated_by_pd, caught by windup_peak.
   * - DR19
     - The same sag never re-arms the divider's equaliser, so Vref is still 0.1 % high 2 ms
       after the supply returns.
     - serious
     - The hold empties the equaliser's timer.
     - sag_late and sag_vdiv at slow and sf_cold: at most 0.020 % and 0.12 mV 2 ms after the
       supply returns (limits 0.1 % and 1 mV).
   * - DR20
     - On a ramp that pauses at 1.3 V the timer counts while the VBE loop is at its limit, and
       the equaliser lets go in the middle of the overshoot.
     - serious
     - The hold resets the timer while the limit detector is asserted, and the CTAT leg now
       returns from below, so the vdiv side of the pair carries its share only near balance.
     - supply_pause at every corner: pause_recovery at most 141 us, pause_late and
       pause_vdiv at most 0.021 % and 0.13 mV at slow and sf_cold. Its peak row is
       missed (DR22).
   * - DR21
     - gm_load is placed by the benches, not by gm_top, so the block as placed has no output
       capacitor.
     - serious
     - gm_top places gm_load, and the benches' load keeps only the comparator pair.
     - every row; the rows that the specification holds are as before (datasheet).
   * - DR22
     - Neither a clamp on drive nor a current limit on the output stage meets a peak of 3 %; a
       clamp also costs about 29 mV of Vref and most of the VBE loop's gain.
     - blocking
     - The stored charge is removed instead, by the hold of DR18, and nothing sits on drive in
       normal operation. Drive goes to a diode of four times the output nfet's width rather than
       to vss, because from vss it slewed 0.45 V before the output stage conducted.
     - windup_peak as in DR18; gain_vbe at least 62.5 dB and pm_vbe at least 68.8 deg;
       psrr_margin at least 57.4 dB. The peak after a 1.4 V sag, after a sag to 1.2 V at fast and
       after the paused ramp, where neither loop reaches its limit, is the supply step itself;
       it missed 3 % with 2 pF on vref and is met with the output filter of DR29.
   * - DR23
     - Power-down as planned leaves the VBE output nfet on, and a minimum-length switch on vg
       leaks nanoamps at fast and 70 C.
     - blocking
     - pd pulls vg and vg2 to vdd and drive to vss through switches of its own, gates the kick
       off and empties the timer. Every switch on vg, vg2, drive or the timer has L of at least
       0.5 um.
     - powerdown at every corner: idd_pd_typ 0.72 nA at tt (limit 1), idd_pd at most 1.03 nA
       at both temperature ends (limit 10); tc_corners with the switches in place. The planted
       fault no_pd_switch_on_drive, caught by idd_pd_typ.
   * - DR24
     - The brown-out thresholds had no window, and the core's headroom at sf_cold falls below
       its row near 1.52 V.
     - blocking for the brown-out comparator
     - Falling threshold 1.53 V, and the core's headroom grows first.
     - not built yet: the brown-out comparator is a later step of the plan.
   * - DR25
     - A limit detector with a fixed level fires in normal operation at one corner or misses
       at another.
     - serious
     - The detector compares two sources of the same kind of device (DR18), so it holds no
       level of its own.
     - limit_quiet and equaliser_let_go after a 10 us ramp to 1.62 V at every corner (the
       detector at most 5 uV, enable at most 0.5 uV); limit_fires in the 1.2 V sag.
   * - DR26
     - The new rows bring CI to about 30 to 34 minutes.
     - serious
     - Event benches use 2 us output steps; the 2 ms rows run at slow and sf_cold only; slow
       ramps stay in make ramp. The tc, model, small-signal and event benches start from the
       operating point, and the start-up and event decks use KLU (design notes, Sign-off time).
     - the wall and CPU time of the CI run and of each bench, recorded in the README.
   * - DR27
     - make op fails in a fresh clone, because the op bench needs the drawn cells' GDS.
     - serious
     - Every make target that simulates draws the layouts first.
     - make op in a clean clone with an empty HOME (README).
   * - DR28
     - A start from a 10 ms supply ramp never finishes at fast.
     - serious
     - The cause is newton chattering on the inner nodes of the VBE amplifier's load stack while
       it is off (design notes). The ramp bench runs its transient with a vntol of 0.1 mV, and so
       does the tc bench where it starts from zero, since it stalled once the same way at sf_cold
       and 60 C.
     - make ramp at tt, slow and fast, recorded with CPU times in Records of the long runs.
   * - DR29
     - The peaks after a sag to 1.4 V and after the paused ramp come from the lag of both mirror
       gates in a 10 us supply step (vg by about 28 mV, vg2 by about 40 mV at tt), which R3
       against 2 pF (5.3 us) passes almost in full. The same path leaves about 26 dB of
       rejection at 10 and 100 kHz.
     - serious
     - gm_load grows to 12 pF of MIM (Output filter in the design notes). The psrr bench prints
       the rejection at 10 kHz and 100 kHz.
     - sag_peak at most 1.73 % and pause_peak at most 2.30 % (both limits +3 %,
       no longer pending); psrr_100khz_filter at least 40.4 dB (limit 40) and 32.7 dB or
       more at 10 kHz; startup_settle at most 424 us; every start, wake, stability and
       noise row met.
   * - DR30
     - During a sag that leaves the core running, the hold and the limit detector cycle and
       Vref sits 23 to 27 % low, and nothing flags it. A brown-out comparator that shared this
       reference would report a good supply down to about 1.17 V.
     - serious (blocking for the brown-out comparator)
     - An output ready, low while pd, the kick, the hold or either loop's limit is asserted,
       while the supply falls fast, and while the equaliser runs after a start, a wake-up or a
       hold, with a release delay (gm_ready).
     - The lowest Vref while ready is high, in every event bench at every corner, is at most
       0.19 % below the operating point (rows start_ready, dip_ready, sag_ready,
       pause_ready, wake_ready, pd_events_ready, descent_ready, limit -1 %); ready rises at most
       632 us after the supply reaches 1.62 V or pd falls (limit 1000). The planted
       fault that drops the hold from ready is not caught, because the equaliser enable covers
       every hold (signoff/pending).
   * - DR31
     - On a supply falling at 1 mV/us the limit detector fires 60 to 90 mV of supply after Vref
       has left its 1 % band, because the error loop runs out of room first.
     - serious
     - The error loop gets a detector of its own: a comparator between vg and a replica of the
       error pair's tail, a follower from ve1 at the pair's current density.
     - The descent bench at every corner: ready falls 93 to 151 mV of
       supply before Vref leaves its band (descent_margin, limit 20 mV). The planted fault that
       drops the comparator from ready is caught by descent_margin.
   * - DR32
     - With gm_ota_vbe extracted, 3.2 fF between count and the amplifier's inn (vdiv) kicked
       vdiv when the equaliser let go, and 800 us after a start at slow and 0 C Vref was still
       0.63 mV under its final value, so the start-up bench gave no figure (``signoff sim`` on
       388ec86).
     - serious
     - inn on a track of its own at the cell's edge with a vss line beside it, and its pin at
       the end of the row (design notes, Layout).
     - startup_settle and startup_vdiv at every corner and both temperature ends with every leaf
       extracted, in the CI run that the README names.
   * - DR33
     - With every leaf extracted the standby current at tt, 0.5 to 1 ms after pd rises, was
       1.04 nA (limit 1 nA), half of it the divider's timer copy charging count after pd
       (``signoff sim`` on 7195800).
     - serious
     - A pd switch between vdd and the timer copy's sources gave 0.49 nA on 102cda1 but moved
       an operating point of the stability bench (design notes, Layout); it is out again, and
       the row stands in signoff/pending.
     - idd_pd_typ and idd_pd in the CI run.
   * - DR34
     - Planted faults that patched only a leaf's schematic changed nothing that is simulated once
       the leaf is simulated from its layout, so they could no longer be caught.
     - serious
     - Each such fault draws the same error in the leaf's layout script too.
     - The faults of signoff/gainmatch.toml in the CI run; the hold fault stays a listed miss.
   * - DR35
     - The block's outline is 0.187 mm2 against its goal of 0.15 mm2: the short leaves leave a
       third of their row empty.
     - minor
     - None yet. The short leaves must be redrawn to fill their row, or the 12 pF must sit over
       a resistor array.
     - The area row of signoff/gm_top.toml, listed in signoff/pending.
   * - DR36
     - The documents gave the leaves' event and 100 kHz figures, and the model's box with R1, R2
       and R3's coefficient, as the block's.
     - minor
     - Each such figure names whose it is.
     - None: documents only.
