Design notes
============

Each entry is a failure met while the circuit was built and closed over corners, supply
events and mismatch, with its cause and the fix that went in. Figures are from the
schematic, from ``signoff sim`` runs of single benches.

Error amplifier
---------------

An error pair of W = 4 um, L = 50 um (and of 5 by 40) left the tail with only 0.09 to
0.105 V of VDS at 70 C, because the narrow pair needs a high VGS. A pair of 10 by 20 (W/L of
0.5, the same 200 um2) keeps at least 0.158 V at every corner.

Start-up
--------

Without a start-up cell the zero-current state survives a 10 us supply ramp, with I(M2) in
the picoamp range and vg near vdd. The pull-down on vg in gm_startup releases 6 to 9 us into
the ramp.

The sense unit on vg cannot carry a full 100 nA within the start-up budget. It works against
a zero-gate native sink, so once the core runs it sits in triode and carries only the sink's
current, under 5 nA at fast and 70 C.

VBE amplifier
-------------

A first load of nfet 5 by 40 gave 46 dB of loop gain, up to 3 mV of systematic offset at fast
and 70 C and 53 to 59 degrees of phase margin. The load is now six 1 by 20 pieces a side
and the dominant pole is 15 pF on the drive node, ahead of the output nfet. vg2 carries no
capacitor of its own, only the gates of M4, M5 and the diode unit.

Divider
-------

The lvt divider carries 20 pA at slow and 0 C, so a charge error on vdiv drains over
milliseconds. Matched MIM capacitors from ve1 to vdiv and from vdiv to vss still left
+87 mV at 1.5 ms, because the VBE pair's gate charge lands on vdiv as its tail rises. A
balancing capacitor to vss alone was right at one corner only. The divider now has a start-up
equaliser: a matched resistor string from ve1, switched onto vdiv by a timer for the first 100
to 300 us, that draws nothing afterwards. The VBE pair shrank from 400 to 196 um2 a side to
halve its charge.

An equaliser of lvt diodes was too weak at slow and 0 C (+46 mV at 200 us), and a wider one
drew a microamp from ve1 at fast and 70 C. The resistor string has the same strength at every
corner.

A fast enable edge dumped the switches' channel charge onto vdiv (-11 to -18 mV). Small
switches and a slow enable fall fixed it. Two series switches that each carried the string
current unbalanced the string as they opened, so one midpoint switch now carries only the
correction current, and a foot switch stops the string.

The midpoint switch's junction leaked onto vdiv and moved it by -0.40 mV at the slow
operating point. An off pfet drain from ve1 matches that leakage.

Ratios
------

The first R2 and R3 (14.2 and 13.5 segments) gave 595.8 mV and a box coefficient of 51 ppm/C
at typical, with Vref still rising at 70 C. R2 of 13.49 segments and R3 of 13.2 give 599.8 mV
and 28 ppm/C, falling with temperature, which leaves room for the resistor coefficient that
ngspice omits.

With gm_core, gm_ota_err and gm_outmirror extracted, that pair gave 38 ppm/C as simulated at
typical, and the model put its box at 19 ppm/C once the kit's resistor coefficient was
restored on R1, R2 and R3. The model's curves at typical, re-solved with R2 and R3 scaled,
placed both boxes near 28 ppm/C with R2 0.95 % and R3 0.54 % larger. R2 is now 13.617 segments
and R3 13.271 (short segments of 83.3 and 36.59 um), and Vref at typical is 599.97 mV. The transistor figures come
from the tc bench and the model's from the model_tc bench, both ``signoff sim`` runs on the
extracted cells:

.. list-table::
   :header-rows: 1

   * - corner
     - tc bench (ppm/C)
     - model as simulated (ppm/C)
     - model with the coefficient on R1, R2 and R3 (ppm/C)
   * - tt
     - 28.7
     - 29.1
     - 28.5
   * - slow
     - 29.2
     - 30.8
     - 26.9
   * - fast
     - 28.9
     - 29.0
     - 28.1
   * - sf_cold
     - 22.6
     - 24.3
     - 32.9

The 30 ppm/C rows hold at typical only, and the model's box with the coefficient at sf_cold is
32.9 ppm/C. The model leaves the block's other res_xhigh_po segments flat, so its box is not
the block's.

At slow and 30 C, and at sf_cold and 40 C, one point of the VBE amplifier's 10 mV servo sweep
landed on a false root (the input at -15 V and at 0.86 V), so the model refused the curve. The
bench now retries any sweep that the model refuses with 5 mV steps, as it already did after a
failed simulation. Both points then pass.

Simulation
----------

A dc temperature sweep of the whole circuit landed on false operating points, with one
resistor string at thousands of volts, at single temperatures in the middle of an otherwise
smooth sweep. The kit's res_xhigh_po body resistance falls with voltage and changes sign near
a kilovolt a segment, so such roots exist. The tc bench therefore starts the circuit from
zero at each temperature and takes the settled end of the transient.

One mismatch sample of the op bench found a false root in its .op although its transient was
sound. Newton iteration had converged loosely on the nanoamp branches, which sit near the
default abstol of 1 pA. The sign-off configuration now sets reltol = 1e-5, abstol = 1e-15 A and
vntol = 1e-7 V for every bench, and the op bench runs its .op before its transient.

A supply written as a bare PWL gives 0 V in a .op. Every supply source carries a dc value of
{vdd} beside its ramp. In ngspice's control language a '>' inside let is taken as output
redirection, so the benches compare with gt and lt.

Supply rejection
----------------

The first circuit rejected the supply by 40.6 dB at 100 Hz at sf, 1.62 V, 0 C. An ac run from
the supply to each loop's input error split the 8.9 mV/V at vref into 0.15 mV/V at the error
amplifier's input, 3.5 mV/V at the VBE amplifier's input and 5.2 mV/V on vdiv itself. The
VBE amplifier drove vg2 directly, so its output had to follow the supply, which took an input
error of 3.5 mV for each volt at every corner (its pair had an intrinsic gain near 220). At
slow and 0 C the lvt divider carries picoamps, so at 100 Hz vdiv is set by capacitance, and
the pair's tail, which moved by 20 mV/V, pulled it through the pair's gate capacitance.

The VBE amplifier now drives an nfet into a diode unit at vg2, so its own output sits at a
fixed voltage above vss while vg2 follows the supply, and the pair is 28 by 3.5 um (W/L of 4,
the same area), whose lower VSG leaves the tail about 0.3 V of VSD at slow. The dominant pole
is 10 pF on the amplifier's output. Rejection at 100 Hz is 57.6 dB at slow and 57.0 dB at the
sf crossing. A longer tail and bias mirror (80 by 16 and 5 by 20) did not help, and their gate
capacitance delayed the VBE loop's start by about 100 us.

Divider equaliser and supply events
-----------------------------------

The equaliser's timer ran from the supply ramp and was emptied only through its own
charging path, so it never ran again after a dip, and on a 10 ms ramp it ran out while the
VBE amplifier had no room (43 mV on vdiv as the ramp ended, measured in review). Two more
timers were tried. One that counted while vg2 was pulled down ran out on the 10 ms ramp while
the VBE loop was still at its limit (vg2 near 0.1 V), and left vdiv 1.7 mV off 2 ms after the
ramp at slow. The timer now charges from a copy of the current in the vdiv side of the VBE
pair, which flows only while that loop regulates, against a 30 MOhm leak that holds it below
the threshold at the few nanoamps of a loop at its limit. It mends every dip, but the 10 ms
ramp at slow still leaves vdiv 1.07 mV off 2 ms after the ramp, because the amplifier's output
winds up on its 10 pF while the loop is at its limit and overshoots after the equaliser has let
go. That case stays open in the pending list with these three attempts. With the divider's
shorter midpoint switch and slower enable (below) the same ramp leaves vdiv 0.96 mV off and
Vref 0.157 % high. A keeper makes the
run-out timer a latch, because without one the operating point settled half way with the
equaliser partly on and Vref 3 mV low. The start-up cell's kick empties the timer whenever the
core current collapses.

The 10 pF on the VBE amplifier's output slowed its start, and with the old timer the equaliser
let go before the loop had settled (Vref 0.64 V at 800 us at slow and 0 C). The equaliser
string is now of narrow segments and draws about 15 nA, so Vref is within 1 % while it
equalises, and the start-up time no longer waits for the timer.

The start-up cell released its kick at the leakage of a zero-gate native sink, a fraction of a
nanoampere, so after a dip the core could sit near zero with the kick off. A sink of 50 narrow
segments (about 40 MOhm) now releases it at about a quarter of the nominal current.

A dip to 1.0 V at slow and 0 C does not collapse the core (it runs at about half its current),
so the kick does not fire. The VBE loop goes to its limit and vdiv moves by -39 mV during the
dip, but it is back within 0.2 mV of ve1/2 2 ms later and Vref within 0.03 % of its operating
point.

Measured against the settled start before the dip, the 2 ms figure carried the start-up's
remaining divider error (0.3 mV on vdiv at 700 us) and read 0.087 %. The dip bench measures
against the .op, which the start before the dip must reach within 0.2 %.

Sags, paused ramps and power-down
---------------------------------

A sag that left the core running (1.2 V for 200 us at slow) put the VBE loop at its limit
without firing the kick. The amplifier's output wound up on its 10 pF, and when the supply
returned the output nfet held vg2 low for about 100 us, so Vref peaked at 800 mV at slow and
near 1 V at typical (measured in review). A limit detector now compares the source of the
output nfet with that of a sixth-scale replica whose drain sits on vdd. The two agree while
the output nfet is saturated, also while vg2 slews, and part only once vg2 has no room left.
The detector or the kick starts a hold of about 25 us, which pulls drive down
and empties the equaliser's timer. With the hold, a 400 us sag to 1.2 V leaves a peak of
0.79 % at slow, 0.38 % at typical and 1.88 % at sf_cold after the supply returns, and the
detector fires in each of those sags (CI run on commit 59b7069). At fast and 70 C both loops
still regulate at 1.2 V.

The hold first pulled drive to vss. The output nfet then conducted nothing until drive had
slewed back through about 0.45 V, which cost some 150 us at slow after every hold. The hold now
pulls drive to floor, a diode of four times the output nfet's width that also takes the pair's
pull-up, so during a long sag drive stays near its working level and the CTAT leg returns from
below. Power-down pulls drive to vss through a switch of its own.

The start-up overshoot of about 12 % came from the same amplifier. Its output slews at the
pair's current, about 5 mV/us on 10 pF, and vg2 (the gates of M4, M5 and the diode unit,
against the degenerated diode unit) and vr2 (R2 against the pair's gates) follow the output
current about 10 us late, so drive runs some 50 mV past its final value before vr2 reaches
vdiv, and the CTAT current overshoots by about a third. Start-up runs of the whole reference at slow, 0 C:

.. list-table::
   :header-rows: 1

   * - drive compensation
     - peak at slow (%)
     - peak at tt (%)
     - start-up at slow (us)
   * - 10 pF (as before)
     - 9.3
     - 11
     - 364
   * - 10 pF, half the tail current
     - 7.3
     - not run
     - 608
   * - 20 pF
     - 2.6
     - 3.4
     - 523
   * - 15 pF
     - 5.2
     - 6.3
     - 418

The amplifier now has 15 pF. A second capacitor on the hold node (2 pF in all) made no
difference to the start.

The start-up cell's kick pulled vg to vss with tens of microamperes. After pd fell at full
supply every mirror unit then drove vref to 14.6 % above its operating point at fast and 70 C
before the error loop caught up. Two narrow segments in the kick's source hold it under a
microampere, which brings that peak to 4.2 % and adds about 15 us to the start at slow.

Power-down first triggered the hold as well as its own switches. With the pd switch on drive
left out, the hold still pulled drive to floor, and the standby current at typical rose only
from 0.72 nA to 0.96 nA, inside its 1 nA row, so a missing switch would have gone unnoticed.
The hold now runs only for the kick and the limit detector outside power-down, pd empties the
timer through a switch of its own, and the same omission gives 138 nA.

A sag to 1.4 V does not reach the limit, and neither does the ramp paused at 1.3 V at typical.
Both loops regulate throughout, yet Vref peaks at 3.1 to 3.6 % after a 1.4 V sag and at 7.4 %
at typical when the paused ramp steps 0.5 V in 10 us. This is the supply step itself reaching
vref, through vg2 lagging the supply by about 50 mV and through the drain junctions of M3 and
M5 to their wells on vdd, against 2 pF and a 2.6 MOhm source. Three capacitors from the gates
to vdd were tried on the paused ramp at typical: 2 pF from vg2 (6.3 %), 5 pF from vg2 (4.8 %,
with the VBE loop's phase margin down to 46 degrees at fast, 70 C) and 2 pF from each of vg and
vg2 (5.2 %). None reached 3 %, and none was kept. A larger output capacitor did (Output
filter).

Output filter
-------------

The peaks after a sag to 1.4 V and after the paused ramp came from the 10 us supply step
itself: vg lags the supply by about 28 mV and vg2 by about 40 mV at tt, and R3 against 2 pF
(5.3 us) passed that almost in full. gm_load is now 12 pF, eight 27.2 um squares of MIM. The capacitance was chosen from ``signoff sim`` runs of the
whole reference on commit 9519aaf with only gm_load changed (the three drawn cells extracted,
the other cells as schematics):

.. list-table::
   :header-rows: 1

   * - load
     - start-up at slow, 0 C (us)
     - recovery after a 5 us pd pulse at slow (us)
     - paused ramp peak at tt, fast (%)
     - sag to 1.2 V peak at fast (%)
     - rejection at 100 kHz at fast (dB)
   * - 2 pF
     - 432
     - 435
     - 6.50, 4.87
     - 4.68
     - 26.1
   * - 10 pF
     - 397
     - 438
     - 2.60, 2.13
     - 1.78
     - 39.1
   * - 12 pF
     - 421
     - 469
     - 2.24, 1.85
     - 1.47
     - 40.6
   * - 13 pF
     - 439
     - 487
     - 2.09, 1.75
     - 1.34
     - 41.3
   * - 14 pF
     - 461
     - 508
     - 1.96, 1.65
     - 1.23
     - 41.9
   * - 16 pF
     - 512
     - 550
     - 1.74, 1.49
     - 1.03
     - 43.1

10 pF misses 40 dB at 100 kHz at fast, and from 14 pF the 5 us pd pulse at slow misses its
500 us. The start and the wake-up at slow are set by the VBE amplifier's drive slewing at about
2.2 mV/us on its 15 pF, and R3 times the load adds 17 to 25 us for each picofarad above 10 pF.
Every internal node of the start is the same at 2, 12 and 16 pF, so the load only filters the
output.

Reference-good output
---------------------

ready is high only while Vref can be used. gm_ready forms it as a nor of pd, the kick, the
hold, the VBE loop's limit detector, a headroom comparator on the error loop, a supply-fall
detector and the divider's equaliser enable, followed by a release delay. Any input empties the
delay's capacitor at once, and ready rises some tens of microseconds after the last input has
cleared.

The equaliser enable covers both the start and every later event. The hold empties the
equaliser's timer, so enable rises within about a microsecond of any hold, and the timer counts
again only while the VBE amplifier's pair is balanced, that is once the CTAT leg regulates
again. ready therefore stays low through the CTAT leg's recovery from below after a hold, which
a fixed delay after the hold would have had to cover at every corner. The hold's own input to
the nor is covered in the same way, so a planted fault that drops it from ready is not caught
by any bench (Open items of the datasheet).

The limit detector fires too late on a falling supply. On a descent at 1 mV/us Vref left its
1 % band at 1.397 V at slow and 1.432 V at sf_cold, while the limit fired at 1.309 V and
1.367 V (DR31), because the error loop runs out of room first: vg reaches the error pair's
tail, and the pair's output side leaves saturation. In the same descent run here on 9519aaf,
Vref was 1 % low with vg 30 to 53 mV above the tail at the four corners.
A follower from ve1 at the pair's own current density now stands in for the tail, which lies
inside the drawn amplifier, and a comparator with a 4:1 pair and a 1:4 load flags vg within
about ln(16) thermal voltages of it. In a .op at slow the replica sat 3.5 mV above the real
tail, and on the descent at sf_cold ready fell at 1.536 V, with vg about 120 mV above the tail.

A 10 us step down of the supply makes Vref dip before either detector sees anything, because
the mirror gates lag the supply as they do on the way up. With the first gm_ready, which had
no fall detector, in a sag from 1.8 to 1.4 V at tt,
where Vref settles 0.18 % low, Vref dipped 1.86 % below its operating point for about 30 us,
and the headroom comparator, with a few nanoamperes of tail, fired only 8.5 us after the supply
had arrived. In a 10 us dip to 0 V at fast ready followed the supply down and was still high
with vdd at 0.7 V and Vref 4 % low. A capacitor from vdd now pulls a diode node down with a
supply that falls faster than about 10 mV/us, and a mirror on that node lets ready fall after
some 50 mV of a fast fall. A descent at 1 mV/us stays under the detector's rate and is judged
by the headroom comparator alone.

Design failures on the way:

- The first comparator had four 4 by 4 um pfets on vg. That capacitance slowed vg against the
  supply: at fast the rejection fell from 69.6 to 63.3 dB at 100 Hz and from 40.6 to 38.4 dB
  at 100 kHz, and the peak after a sag to 1.2 V rose from 1.47 to 2.85 %. The pair is now
  1 by 1 um devices.
- A single 0.42 by 20 um nfet as the follower's sink stopped the .op at slow (singular matrix
  at that device, with gmin and source stepping both failing). Two 1 by 20 um nfets in series
  sink the same current.
- With steps of up to 5 us the descent at sf_cold ran away at one time point: the hold node
  went to -3.4 V and then to -6 kV, a false root of the kit's resistor model, and the supply
  drew 1.1 mA. With 2 us steps, with gear integration or with the Sparse solver the same run
  is sound; the descent bench runs with 2 us steps.
- The release delay first charged 0.3 pF from a single 1 by 4 um pfet on pbias, which gave
  about 15 nA at full VSD instead of the 5 nA of its mirror ratio, so ready rose 15 us after
  the last input cleared. Two such pfets in series and 0.5 pF give about 50 us at tt (ready
  rose 54 us after the supply came back from a sag to 1.4 V).
- The first post read ready as high wherever it was above half the supply, which at zero
  supply counted the rounding noise of two zero voltages as high. ready is now read high only
  above 50 mV as well.

Benches
-------

The op bench took its figures from a .op, which lands on a false root in a few mismatch
samples although the transient of the same sample settles normally. Its figures now come from
the settled end of the supply-ramp transient. The psrr, stability and noise benches run that
transient first and print only when their .op agrees with its end within 0.1 %.

With 15 pF on the VBE amplifier's output, one of the 30 mismatch samples of the op bench
(sample 19 at tt) still moved by 0.022 % between 700 and 800 us, and the bench gave it no
figure, so sigma/mean could not be formed. The op bench now runs 1 ms and compares 900 and
1000 us. The tc bench stalled once at sf_cold and 60 C in the same way as the 10 ms ramp
(Simulation), and now runs its transients with a vntol of 0.1 mV, which left the box at tt at
28.58 ppm/C, as with the sign-off tolerances.

With the slower start of the VBE loop, the tc bench's 700 us transients were still moving by
70 to 90 uV per 100 us at 50 to 70 C at slow, and it gave no figure. Each temperature now runs
for 1.2 ms.

A start from a 10 ms supply ramp never finished at fast. While the supply passes about 0.13 V
the VBE amplifier's load stack (six 1 by 20 um nfets in series) carries nothing, its inner
nodes sit a millivolt above vss, and one device after another reaches zero VDS. There the kit
fet's charges jump as drain and source swap, so newton chattered by about 56 nV on two inner
nodes, near the default vntol, until the stack began to conduct at about 0.5 V of supply. The
step was halved again and again for failed convergence, at 21 iterations a point. The same
stack alone, with its gate ramped as at fast, reproduced it. Neither gear integration, a
larger abstol, the KLU solver nor chgtol or trtol helped, and a vntol of 1 or 10 uV only moved
the stall up the ramp. The 10 ms ramp bench now runs its transient with a vntol of 0.1 mV, which
moved Vref at the end of the run by under a microvolt at tt and slow, and the fast run ends in
about two minutes.

Sign-off time
-------------

A clean-clone CI run of 3bfc3a8 on 8 cores took 50 minutes and 322 minutes of user CPU time,
which a machine with 2 cores could not finish within CI's 120 minutes. Three things took most
of it.

Most benches started the circuit from zero and spent 700 us to 1.2 ms of transient on the
start, only to read the settled state. The tc, model and drawn-cell benches now run a transient
from the operating point (a flat supply and no uic) and take their figures from its settled
end, with the same stillness check as before. Each first runs a .op and starts from it only
when that is a running core with the divider's equaliser let go. Otherwise, which is a false
root of the kit's resistor model, the bench switches its supply to the 10 us ramp and starts
from zero as before. The check must come before the transient, because a transient from a false
root can stall. The psrr, stability and noise benches check their .op the same way instead of
comparing it with the end of an 800 us transient. The dips, sags, power-down and pd events 1
and 3 start at the operating point and meet their event 100 us later, and give no figure where
the .op fails the check. The start-up bench, the paused ramp and pd event 2 still start from
zero, because the start is what they measure.

The op bench, which runs the mismatch samples, still starts from zero and reads the end of a
1 ms transient. From the operating point it would have cost a sixth of the time, but on 300
samples at tt (make mismatch with such an op bench) the .op failed in seven with the default
solver. In four it landed on a false
root, and in three (100, 264 and 267) gmin stepping overflowed in the resistor model on its
way to a sound solution, and ngspice's error message voids the run. With KLU it failed in four
(false roots in 8 and 114, overflows in 252 and 284). In sample 8 a string of the error
amplifier's bias sat at -13.7 kV with Vref at 551 mV, and in sample 114 vg sat at 1.92 V with
Vref at zero, where a transient from the .op had not finished after 5 minutes. True gmin
stepping failed in all ten of those samples. A start from zero gave a figure in every one of
the earlier 300-sample runs.

Sparse 1.3 spent 162 s of a 226 s power-down run at slow on refactoring its matrix after pd
rose. The start-up and event decks now ask for KLU, which ran the same deck in 36 s with the
standby current and the 2 ms error unchanged in their fourth digit. The other benches keep the
default solver, since KLU breaks .noise and they run short transients.

The start-up bench took 0.25 us output steps, which capped every step at 0.25 us, and now takes
2 us. At slow and 0 C the settling time stayed at 431.6 us and the peak moved from 5.215 to
5.217 %. The event benches allow steps of up to 10 us where nothing moves. After a dip to 0 V at
slow that moved the recovery from 211.2 to 211.6 us and the 2 ms error from 0.01659 to
0.0167 %.

The CI run on 582b64f took 1051 s and 110 minutes of user CPU time on the same machine, of
which the op bench took 30 minutes. A run of 97383cf, whose op bench started from the operating
point, took 602 s and 67 minutes. Every row and corner, the temperature ends, the 30 mismatch
samples and the four circuit faults run as before.

Two figures moved by more than a tenth of their margin.

- The tc bench read each temperature 1.2 ms after a start from zero, while the divider was
  still draining after its equaliser let go. At tt and 0 C Vref was 599.717 mV at 1.2 ms,
  599.774 mV at 2 ms and 599.783 mV at 5 and 10 ms, which is the operating point (one transient
  from zero, outside CI). The residual falls from 66 uV at 0 C to 0.4 uV at 70 C, so it flattened
  the box. From the operating point the box is 29.09 ppm/C at tt (28.58 before), 30.7 at slow
  (28.1), 24.3 at sf_cold (21.8) and 28.9 at fast (28.9). The new figures are the settled ones:
  the model, which solves the circuit's DC state from block simulations, gives 29.1, 30.8, 24.4
  and 29.0 ppm/C as simulated in the same run. tc_typ_30 keeps 0.9 ppm/C of its margin.
- At sf_cold the 1.4 V sag reaches the VBE loop's limit, and the hold and the limit detector
  cycle through the sag (Vref is 270 mV low 100 us before the supply returns). The peak after
  the supply returns depends on the phase of that cycle at the step. Started 100 us after the
  operating point instead of 700 us after a start, the peak is 1.43 % instead of 1.19 %. The
  old bench, rerun on 97383cf, still gives 1.192 %, and 0.5 us output steps give 1.416 %, so
  the start, not the step size, moved it. sag_peak stays in the open items for its fast case.

model_vref moved from 0.17 to 0.005 mV, within a tenth of its margin. The old comparison read
the whole reference 1.6 ms after a start, with the same divider residual.

Each row's figure (its worst over the corners), before on 59b7069 (typed from the datasheet of
that run) and after on 582b64f, with the largest move at any one corner. Both are on the
schematic with gm_core, gm_ota_err and gm_outmirror extracted.

.. list-table::
   :header-rows: 1

   * - row
     - 59b7069
     - 582b64f
     - largest move, where
     - a tenth of the margin
   * - vref_typ (mV)
     - 599.98
     - 599.975
     - 0.005
     - 0.60
   * - vref_corners (mV)
     - 598.36
     - 598.36
     - 0.005
     - 1.64
   * - sigma_mean (%)
     - 0.374
     - 0.374
     - 0.0002
     - 0.023
   * - tc_typ, tc_typ_30 (ppm/C)
     - 28.58
     - 29.09
     - 0.51
     - 2.14, 0.14
   * - tc_corners (ppm/C)
     - 28.9
     - 30.73
     - 2.63, slow
     - 7.1
   * - psrr_100hz, psrr_margin (dB)
     - 57.4
     - 57.40
     - 0.03, fast
     - 1.74, 1.14
   * - psrr_100khz, stretch (dB)
     - 26.1
     - 26.13
     - 0.05, slow
     - 0.61
   * - idd_typ (uA)
     - 1.282
     - 1.282
     - 0.0003
     - 0.022
   * - startup_settle (us)
     - 432
     - 431.6
     - 0.6, sf_cold 70 C
     - 6.8
   * - pm_core, pm_vbe (deg)
     - 60.7, 68.8
     - 60.70, 68.82
     - 0.05
     - 1.07, 1.88
   * - gain_core, gain_vbe (dB)
     - 36.5, 62.5
     - 36.47, 62.50
     - 0.05
     - 0.36, 0.58
   * - noise_1k (uV/rtHz)
     - 1.16
     - 1.157
     - 0.003
     - 0.18
   * - model_vref (mV)
     - 0.17
     - 0.0054
     - 0.165, slow 0 C
     - 0.28
   * - margin_vg_pair, margin_err_tail (mV)
     - 210, 170
     - 210.1, 170.1
     - 0.4, slow
     - 6.0, 7.0
   * - margin_m1, margin_m4 (mV)
     - 690, 1018
     - 689.5, 1020.6
     - 2.6, slow
     - 49, 82
   * - margin_vbe_tail, margin_vbe_pair (mV)
     - 287, 485
     - 287.0, 486.3
     - 2.2, sf_cold
     - 18.7, 38.5
   * - margin_vbe_driver (mV)
     - 223
     - 227.7
     - 4.8, sf_cold
     - 12.3
   * - startup_vdiv (mV)
     - 0.41
     - 0.413
     - 0.003
     - 0.059
   * - start_peak (%)
     - 7.5
     - 7.49
     - 0.05, slow 70 C
     - 0.25
   * - limit_quiet, equaliser_let_go (uV)
     - 5.0, 0.5
     - 0.02, 0.50
     - 5.0, slow
     - 10,000
   * - dip_recovery (us)
     - 211
     - 211.4
     - 0.6, fast 1.0 V
     - 28.9
   * - dip_late (%), dip_vdiv (mV)
     - 0.020, 0.12
     - 0.0202, 0.123
     - 0.0005, 0.005
     - 0.008, 0.088
   * - sag_peak (%), open
     - 4.68
     - 4.684
     - 0.24, sf_cold 1.4 V
     - 0.17
   * - windup_peak (%)
     - 1.88
     - 1.904
     - 0.024, sf_cold
     - 0.11
   * - pause_peak (%), open
     - 6.50
     - 6.498
     - 0.017, slow
     - 0.35
   * - sag_recovery, pause_recovery (us)
     - 87, 141
     - 86.8, 140.9
     - 2.7, sf_cold 1.4 V
     - 41, 36
   * - sag_late, pause_late (%)
     - 0.020, 0.021
     - 0.0196, 0.0213
     - 0.0064, slow 1.4 V
     - 0.008
   * - sag_vdiv, pause_vdiv (mV)
     - 0.12, 0.13
     - 0.119, 0.130
     - 0.042, slow 1.4 V
     - 0.088, 0.087
   * - limit_fires (V)
     - 1.22
     - 1.219
     - 0.01, tt
     - 0.022
   * - wake_peak, pd_events_peak (%)
     - 4.2, 7.1
     - 4.14, 7.14
     - 0.06, fast 70 C
     - 0.58, 0.29
   * - wake_recovery, pd_events_recovery (us)
     - 408, 435
     - 408, 435.4
     - 0.5, sf_cold event 1
     - 9.2, 6.5
   * - wake_late (%)
     - 0.020
     - 0.0201
     - 0.0003
     - 0.008
   * - idd_pd_typ, idd_pd (nA)
     - 0.72, 1.03
     - 0.724, 1.025
     - 0.008, sf_cold 70 C
     - 0.028, 0.90
   * - tc_silicon_typ, tc_silicon_corners (ppm/C)
     - 28.5, 32.8
     - 28.48, 32.84
     - 0.04, sf_cold
     - 0.15, 6.7

wake_vdiv is not in the datasheet of 59b7069 at every corner. It was at most 0.13 mV there and is
0.119 mV now. The drawn cells' own rows (Vref with one cell extracted and the others as
schematics) read 598.34 to 600.15 mV on 582b64f. Their figures on 59b7069 were not recorded.

The reference-good output added the descent bench, four runs of about 2 minutes with steps of
at most 2 us, and two planted faults. A reltol of 1e-4 in the event benches cut their time by
about a third with every figure within 1 us and 0.01 % of Vref, but with steps of up to 10 us
the sag to 1.2 V at sf_cold then ended in a false state (vdiv 1.2 V away from ve1/2, ready low)
in the CI run on 5b7e60a. With 2 us steps it was sound and the saving was gone, so the event
benches keep a reltol of 1e-5.

The CI run on 78e9118 then took 173 minutes of user CPU time, 146.5 of them in the rows'
benches, which had taken 111 minutes in a whole sign-off run of the same circuit two hours
earlier on the same machine. The op bench now allows steps of up to 10 us once the start is
over. At tt, at slow and in one mismatch sample its figures agreed within 1 uV with the old
bench, in 80 % of the time. With that and the shared start-up runs, the CI run on 9f58249 took
148 minutes.

With every leaf extracted the CI run on 0a9c3d9 took 205 CPU minutes and an hour of wall time.
Eight benches at once on the 8-thread machines here each ran half as slow again as four (one
op run at tt took 62 to 66 s alone, 59 to 70 s four at a time, 83 to 88 s six at a time and 84
to 103 s eight at a time), so signoff now runs four at a time, which cut the op bench from
45.5 to 34.0 minutes. The extracted netlists roughly doubled the model_tc bench (5.4 to 10.7
minutes), the planted faults now simulate their rows on extracted leaves at every corner (about
70 minutes of runs), and the leaves' and the block's own configurations add about 25. The
figure stands in signoff/pending.

Layout
------

R1 sets the PTAT gain against R3, so R1 moved from gm_core into gm_outmirror, where R1, R2 and
R3 are one array of 35 equal segments with a dummy at each end and one in the middle (thirteen
segments cannot share a centre in an even number of slots). All three resistors centre on the
same slot. The two fractional segments sit beside the array. gm_core keeps the pnp array and the
mirror row with its strings, and exports the Q2 emitters as e2.

The following cost time while the three cells were drawn.

- Metal painted over a via cut in Magic replaces the cut, which gave via.5a errors in both
  rule decks. Every script paints its cuts last.
- Magic snaps to 0.01 um by default while the kit's generators sit on a 0.005 um grid. The
  scripts set ``units microns`` and then ``snap internal`` before the first box.
- The pfet generator places a device by its bounding box, not its centre, and its nfet and pfet
  cells put their gate contacts at different offsets. Each script reads the box back after
  placing a device and moves it, with the offsets taken from the generated cells.
- A multi-finger pfet from the generator shares diffusion between its fingers, so M4 and M5
  cannot be interleaved inside one generated device. They are four separate units (D M4 M5 M5
  M4 D) whose guard rings share their sides.
- The generators join neither the gates nor the sources and drains of a device's fingers, and
  their guard rings carry only local interconnect unless asked for metal1 (``viagt``, ``viagl``,
  ``viagr``). The scripts draw the joining bars and ask for the metal1.
- Metal2 via pads that stuck out of a 0.4 um bus broke the met2.2 spacing. The buses are now
  0.5 um, as wide as the pads.
- A bench probe of a net inside a drawn cell (the source of M1a, for the M1 headroom margin)
  finds nothing in the extracted netlist unless the layout labels that net. gm_core labels
  m1a_s on its metal2.
- The planted circuit fault, a bypassed degeneration segment of M3 in gm_core's schematic,
  stopped being caught once gm_core was simulated from its layout, since the patched schematic
  is then only LVS's reference. The circuit fault is now a lower divider piece with its well on
  vdd, in a cell that stays schematic; the layout fault is a Q2 emitter left open in the
  layout script, caught by LVS.

Every leaf is now drawn, and layout/gm_top.tcl places the leaves in two rows on either side of
one routing channel. Each leaf brings its ports on metal2 to one edge of its outline, and the
script turns it so that this edge faces the channel. The channel's tracks run on metal3, the
upper row's pins drop to them on metal2 and the lower row's rise on metal4, so no two routes
share a layer where they cross. The script reads each leaf's outline and pin positions from its
GDS, so a leaf that is redrawn larger moves its neighbours. vdiv and vref each run between vss
shields.

The following cost time while the other leaves and the block were drawn.

- The kit's MIM generator stops at 30 um a side: it prints a warning and draws a 30 um square
  for a 50 um one. gm_divider draws each 50 um square of its timer as four 25 um units, which
  LVS adds up; gm_ota_vbe passes ``wmax`` and ``lmax`` of 50 to the generator, since the
  kit's rules set no maximum.
- The MIM generator always draws a metal4 strip along each capacitor's right edge for the
  bottom plate, so top plates are joined along columns and across the top, never sideways
  between two capacitors. Magic also refuses via2 under the capacitor, which fixes where a
  bottom-plate contact can go.
- Metal3 must keep 1.2 um from a MIM bottom plate and 1.34 um from the capacitor (capm.2b,
  capm.11). gm_ready's via stacks stood 1.0 um off and now stand 1.8 um off.
- A metal1 pad of 0.29 um under via1, sized for the local interconnect contact, broke via1's
  enclosure (via.5a in both decks). The pads are 0.32 um.
- Guard rings of devices of unequal width that share a ring line put their tap contacts at
  different places (licon.2), and with ``viagt`` their contacts collide (mcon.2, met1.2).
  Rings of unequal height stand 0.5 um apart, and a shared ring line gets one contact strip of
  its own.
- Each generated ring's metal1 stops 0.025 um short of the ring line, which left 0.05 um gaps
  between neighbours (met1.2). One metal1 bar runs along each group's ring side.
- A gate contact on one side only moves the generated channel away from it (0.155 um for a
  0.42 um nfet, 0.18 um for a pfet), so the gate pickups are placed from the generated cell.
- A local Tcl procedure named ``join`` replaced Tcl's own, which the kit's generator scripts
  call. It was renamed.
- LVS refuses a device that reaches its net only through its well or the substrate, although
  ``signoff extract`` matches it. gm_ota_vbe's small pfets and nfets got metal ties to their
  rings.
- Pin stubs drawn as wires end half their width past the cell's edge, so the block read the pin
  as inside the outline. Pins are rectangles that end at the edge.
- A wide supply pin got two via cuts at 0.8 um with a pad each, which left 0.2 um gaps
  (m3.2, m4.2 at the block level). One pad now spans the cuts.
- gm_core lost its port shapes when its pins moved to the bottom edge, because the old pin
  procedure painted the rails it labelled, and LVS found 31 nets for 12. The rails are now
  painted apart from the pins.

With gm_ota_vbe extracted, Vref was still 0.63 mV under its final value 800 us after a start at
slow and 0 C, while it came within 0.03 mV with that cell as its schematic. Deleting one line of
the extraction, 3.2 fF between count and inn (vdiv), brought it back: count swings by about a
volt when the equaliser lets go and kicked vdiv, which then drains for milliseconds. inn now has
a track of its own at the cell's right edge with a vss line where it passes the floor diodes,
and its pin sits at the end of the row beside pbias, 36.5 um from the nearest switching pin. Its
coupling to count is gone, to drive 0.11 fF, and to mirror 2.47 fF, of which about 2.25 fF lies
inside the input device. The start settles in 437 us with Vref 0.047 mV under its final value
at 800 us (``signoff sim`` on 24b3743, every leaf extracted, slow, 0 C).

With every leaf extracted the standby current at tt, averaged 0.5 to 1 ms after pd rises, was
1.04 nA against its limit of 1 nA, up from 0.86 nA with the same cells as schematics
(``signoff sim`` of the power-down bench on 7195800). Per leaf, the divider drew 0.56 nA of it,
and its DC standby current was 9 pA. pd resets the timer, so enable rose and joined the timer
copy's diode node, near vdd, to count, near vss, and the diode then charged both for
milliseconds through its falling subthreshold current. The extracted capacitance of every leaf
lengthened such tails. A pfet in series with the diode, gated by pd, cut the tail but stopped
the timer, because its source sat a volt under its well and the body effect turned it off. A
pfet between vdd and the common source of the diode and its mirror, gated by pd, cut the copy
from vdd instead, and the standby current fell to 0.49 nA (102cda1, the same bench). With that
pfet the .op of the VBE loop's stability bench at sf_cold and 70 C failed both kinds of gmin
stepping, and source stepping took 8.5 minutes to land on a state with the core off (make
crossings on 102cda1), so the switch is out again and the row stands in signoff/pending. The
same .op converged with KLU in 51 s, so the switch can return once the operating-point benches
retry a failed .op with the other solver.

At tt the power-down bench's operating point with KLU came out as a running PTAT loop with the
VBE loop off (Vref 0.283 V) once every leaf was drawn; without KLU the same netlist gave the
running core. Where the operating point is not a running core, the bench now starts from zero
on a 10 us supply ramp and meets pd 1 ms later.

Once every leaf was simulated from its layout, the planted faults that patched only a leaf's
schematic no longer changed anything that was simulated, as happened earlier with gm_core. Each
now draws the same error in the layout script too, so LVS still matches and the extraction
carries it: the lower divider's well on vdd, the drive discharge gated from pd, the pd switch
on drive with its gate on vss, and ready's hold and headroom inputs tied to vss.

Against the CI run on 78e9118 (three leaves extracted), the CI run on 0a9c3d9 with every leaf
extracted moved these figures by more than a tenth of their margins: the start-up at slow and
0 C from 424 to 437 us (limit 500), the peak after a 1.4 V sag from +1.73 to +1.94 % and after
the paused ramp from +2.30 to +2.63 % (limit +3 %), the recovery after a 5 us pd pulse at slow
from 470 to 485 us (limit 500), the rejection at 100 kHz at fast from 40.4 to 40.2 dB (limit
40), the divider error 500 us after a start from 0.44 to 0.85 mV at slow and 0 C (limit 1),
the error and the divider error 2 ms after an event from 0.022 % and 0.13 mV to 0.044 % and
0.27 mV (limits 0.1 % and 1 mV), the lowest Vref while ready is high from -0.19 to -0.36 %
(limit -1 %), the descent margin from 93 to 81 mV (limit 20) and the standby current at tt
from 0.91 to 1.04 nA (limit 1, now missed). Apart from the power-down bench's start from zero at tt, the
two runs differ in the leaves drawn since, whose extracted capacitance replaced the schematics'
wire-load estimates.

Model
-----

The pnp block first shared its deck with the resistor block, whose strings carry no current
while M4 and M5 are off. Newton chattered at the abs() in the kit's resistor model, and the
sweep of the pnp currents came out with tens of microvolts of alternating error. At tt and
65 C that put the model's dV 0.4 mV high and its Vref 0.8 mV off a smooth curve. The two blocks
now have decks of their own, and the model refuses a pnp curve whose slope in ln(current)
jumps by more than 2 % between neighbouring points.

A sweep of each amplifier's input crossed the wanted output several times, because the gain
is in the thousands and the solution jitters by more than a step of the sweep. Each amplifier
is now held by a servo (an ideal VCVS from its output back to its input) at a set of outputs
around the one that its loop needs, and the offset is read as a function of that output. With
a servo gain of 100 and steps of 25 mV, one point of the error amplifier's sweep at sf_cold
and 0 C fell onto a false root (120 mV of input with the output in mid-range), since the
amplifier's output is also its own bias. The model refused the curve and the bench gave no
figure. A gain of 10 and steps of 10 mV solve every point.

The divider block's .op found a false root at fast and 5 C, with the timer's node at -1.1 V,
the end of its leak string at 17.7 V and the equaliser on, so the block refused it. The timer
is a latch and has no single DC state, and neither nodesets nor a sweep of the supply from
zero moved the solution. The block now simulates a copy of gm_divider whose enable is a port,
held low as after start-up. At tt and 27 C it gives the same fraction and current as before.

In the same record, one point of the servo sweep at tt and 65 C failed in gmin stepping, while
steps of 5 mV and 20 mV passed there. The bench tries the sweep once more with 5 mV steps and
says so on its error output, and fails if that try fails too.

With the resistors' coefficient put back at 70 C, I2 rises by about 12 % and vg and vg2 move
by some tens of millivolts, beyond the first servo range of 40 mV. The servo now covers
150 mV either side.

The first estimate of the noise drove I2 through R1 plus Q2's emitter resistance. M1 carries
three times I2, so Q1 and Q2 move together and the emitter resistances cancel. A known-answer
test of an offset in series with R1 caught it.

The model's sigma/mean (0.366 %) lies inside the 95 % intervals of both 300-sample runs
(0.323 to 0.379 % and 0.345 to 0.405 %). Its noise is 5 % under the noise bench, which leaves out the loops' finite gain
at 1 kHz and the noise of the bias chains.

The circuit fault that the model catches is a divider hung on vr1 instead of ve1. Both sit at
VEB1, so every operating point looks right, but the divider's current then flows through M2,
and M3 copies it into vref. At fast and 70 C, where the divider draws 2.2 nA, Vref rises by
6.8 mV and the model, whose divider block hangs on ve1 as drawn, is 6.8 mV off (limit 3 mV).
The vref rows do not see it (604.9 mV at fast, within 582 to 618 mV).

The model bench first ran the whole reference for 800 us, as the op bench does. With the fault
in, Vref at tt and 0 C still moved by 0.15 mV in the last 100 us, so that run gave no figure,
and signoff counts a row without a figure as an error, not as a catch. The divider's last
fraction of a millivolt also drained after 800 us in the good circuit (0.46 mV of the model's
error at sf_cold and 70 C). The whole reference now runs for 1.6 ms in the model bench.

The crossing at sf, 1.98 V and 0 C gave no start-up figure: Vref settled 0.84 mV under its
.op value. A run of 700 us showed vdiv on the string's midpoint until the equaliser let go,
0.36 mV above ve1/2 and still settling at 320 us. While enable fell (325 to 335 us) both the
midpoint and vdiv were pulled down, to -1.06 and -0.75 mV, by the midpoint switch's channel
and overlap charge, and vdiv kept -0.75 mV once the switch was open. ve1 then rose by 1.5 mV
as the string stopped drawing its 15 nA, and vdiv took close to half of it. The lvt divider
drains the rest at about 0.1 mV/ms at 0 C. These changes were tried:

- enable falling more slowly (two 30 by 30 MIMs on enable in place of one 20 by 20) left Vref
  0.82 mV under the .op value at 800 us at the crossing;
- one 30 by 30 MIM and a pull-down stack of six in place of four left it 0.87 mV under;
- a midpoint switch of L = 0.5 um in place of 1 um, which halves its channel charge, brought
  vdiv within 0.30 mV of ve1/2 at 500 us at the crossing, but at sf_cold and 70 C, where the
  switch's charge had offset the share of ve1's step, vdiv was left 0.93 mV high and Vref
  ended 0.74 mV above its .op value, so the start-up bench gave no figure there;
- the short switch with one 30 by 30 MIM and a stack of six meets every row at every corner,
  at all eight crossings and after every supply dip: vdiv within 0.59 mV of ve1/2 at 500 us
  (sf_cold, 70 C) and within 0.37 mV at the crossing.

The string's impedance at the midpoint (about 13 MOhm) is too high for a slower edge alone to
drain the switch's charge. The divider now has the short switch and the slower edge.
