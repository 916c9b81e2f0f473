Records of the long runs
========================

These runs are too long or too many for CI. Each is a make target, run on the commit named
with it. The runs on 102cda1 and later have every leaf extracted from its layout (C only); the
earlier ones had gm_core, gm_ota_err and gm_outmirror extracted and the other cells as
schematics. The runs on e877953 have gm_ready and the 12 pF load; earlier runs are kept where
they show what changed (52fe798 and 50d3988 hold the same circuits, and 50d3988 changed only
the model bench). 102cda1 had a pd switch on the divider's timer copy that the next commits
take out again; it conducts throughout a run with pd low. Failures are recorded as they came
out.

Crossings
---------

``make crossings`` ran op, psrr, stb_core, stb_vbe and startup at each crossing of the
specification's ranges, on commit 71f71ce with every leaf extracted. The stability and start-up
benches run at 0 C and 70 C at every crossing, and their two figures are given in that order.
The start-up figure is the time to 1 % from a 10 us supply ramp, and ready's figure the time
from the supply reaching 1.62 V to ready rising.

.. list-table::
   :header-rows: 1

   * - crossing
     - Vref (mV)
     - supply current (uA)
     - rejection at 100 Hz and 100 kHz (dB)
     - error loop phase margin (deg)
     - error loop gain (dB)
     - VBE loop phase margin (deg)
     - start-up (us)
     - ready rising (us)
   * - ss, low R and C, 1.62 V, 0 C
     - 600.03
     - 1.503
     - 57.3, 40.0
     - 61.5, 61.5
     - 37.6, 38.9
     - 72.4, 70.6
     - 305.7, 219.6
     - 399, 299
   * - ff, low R and C, 1.62 V, 70 C
     - 598.32
     - 1.664
     - 66.9, 40.0
     - 61.6, 61.6
     - 37.6, 38.9
     - 71.6, 69.0
     - 250.3, 190.6
     - 374, 281
   * - ff, high R and C, 1.62 V, 70 C
     - 598.10
     - 1.235
     - 64.3, 41.9
     - 62.4, no figure
     - 37.6, no figure
     - 74.6, 72.1
     - 438.6, 365.5
     - 607, 456
   * - sf, 1.62 V, 0 C (the sf_cold corner of sign-off)
     - 598.91
     - 1.273
     - 56.6, 41.3
     - 62.0, no figure
     - 36.5, no figure
     - 74.5, 72.9
     - 327.3, 245.3
     - 485, 362
   * - fs, 1.62 V, 0 C
     - 599.76
     - 1.285
     - 65.1, 41.3
     - 62.1, 62.2
     - 38.1, 38.9
     - 72.0, 70.0
     - 348.9, 288.4
     - 514, 386
   * - sf, 1.98 V, 70 C
     - 598.09
     - 1.409
     - 60.1, 41.5
     - no figure, 61.7
     - no figure, 39.3
     - 74.1, 72.6
     - 308.8, 234.6
     - 504, 388
   * - fs, 1.98 V, 70 C
     - 598.19
     - 1.432
     - 66.0, 41.3
     - 61.7, 61.9
     - 38.9, 39.4
     - 71.7, 69.7
     - 332.2, 280.1
     - 536, 413
   * - ss, high R and C, 1.62 V, 70 C
     - 599.08
     - 1.219
     - 61.4, 42.0
     - 62.3, 62.5
     - 37.6, 38.7
     - 75.9, 74.2
     - 436.6, 336.8
     - 647, 483

Three stb_core runs gave no figure, at ff with high R and C and 70 C, at sf, 1.62 V and 70 C
and at sf, 1.98 V and 0 C. Each had not finished within the bench's 3 minutes then, because
this make crossings ran eight benches at once; at sf, 1.62 V and 70 C the same bench took
115 s in a sign-off run on f560f4f, where true gmin stepping finds each of its three operating
points. The bench now has 6 minutes. Every other run meets its rows. The supply current of
1.664 uA at ff with low R at 1.62 V and 70 C is above the 1.5 uA that the specification sets
at tt, 1.8 V and 27 C only. The headroom margins stay at least 210 mV (vg above the error
pair's source), 288 mV (VBE tail) and 226 mV (VBE output nfet), all at sf and 0 C, and vdiv is
within 0.85 mV of ve1/2 500 us after every start, at ss with high R and C and 0 C. Through
every start the lowest Vref while ready is high is 0.20 % below the operating point. The
rejection at 100 kHz is 40.0 dB at both crossings with low R and C, where the output filter's
R3 is lowest.

The same target on 102cda1, whose divider had the pd switch on the timer copy, gave the same
figures within a few hundredths except that the stb_vbe run at sf, 1.62 V and 70 C gave none:
its operating point failed both kinds of gmin stepping, and source stepping ran past the
bench's time-out to a state with the core off (design notes, Layout). With 3 benches at once,
its stb_core runs all finished there.

Mismatch
--------

``make mismatch`` ran the op bench at tt with 300 fixed-seed mismatch samples (seeds 1 to 300,
signoff's sample numbering), on commit fec42d4, again on commit 52fe798, on commit e877953
with gm_ready and the 12 pF load, and on commit 102cda1 with every leaf extracted. Every sample
gave a figure from the settled end of its transient.

.. list-table::
   :header-rows: 1

   * - commit
     - samples
     - mean (mV)
     - least and greatest (mV)
     - sigma/mean
     - 95 % interval of sigma/mean
   * - fec42d4
     - 300
     - 600.094
     - 594.742, 606.763
     - 0.349 %
     - 0.323 to 0.379 %
   * - 52fe798
     - 300
     - 600.101
     - 594.031, 607.423
     - 0.372 %
     - 0.345 to 0.405 %
   * - e877953
     - 300
     - 600.133
     - 593.618, 606.807
     - 0.371 %
     - 0.344 to 0.404 %
   * - 102cda1
     - 300
     - 599.979
     - 593.792, 605.368
     - 0.344 %
     - 0.318 to 0.374 %

The kit draws mismatch per instance in the order of the netlist. 52fe798 adds two devices to
the divider, which is placed before the VBE amplifier and the output mirror, so every later
instance takes other draws, and the two runs are two independent sets of 300 samples rather
than the same samples twice. Run once more on the old divider, the first 64 samples of seeds
1 to 64 moved by up to 5.4 mV each while their sigma/mean stayed at 0.32 %. Pooled, the two
runs give 0.361 % (95 % interval 0.341 to 0.382 %, arithmetic on the two records), beside
the model's 0.366 %. The second run alone does not show the 0.4 % stretch row, whose
bound its interval crosses. gm_ready and the larger load shift the draws once more, so the run
on e877953 is a third independent set; it gives 0.371 % beside the model's 0.367 % on the same
commit.

Extraction reorders each leaf's devices, so the draws differ again and the run on 102cda1 is a
fourth independent set. It gives 0.344 %, under the 0.4 % stretch with the whole
interval. The histogram below is from the run on e877953 and was not redrawn, because the
model's records that it draws beside the samples were not made again.

.. image:: mismatch.png

Start from a 10 ms supply ramp
------------------------------

``make ramp`` ran the supply_ramp bench at tt, slow and fast on commit e877953, with gm_ready
and the 12 pF load, and earlier runs on 59b7069 and before are kept below. The figures are
taken 2 ms after the ramp ends, against the .op value, and ready's figures over the whole
trace. Each run is one ngspice thread. Its time is the run's wall time on 8 cores; the e877953
runs shared them with a CI run, make crossings and make mismatch, about 20 threads in all.

.. list-table::
   :header-rows: 1

   * - corner
     - result
     - time
   * - tt (e877953)
     - met: Vref within 1 % as the ramp ends, 0.00002 % off 2 ms later, vdiv within 0.001 mV,
       peak 0.03 % above the operating point; ready high before the supply reached 1.62 V,
       and never while Vref was more than 0.00002 % below its operating point
     - 1430 s
   * - slow (e877953)
     - met: Vref within 1 % as the ramp ends, 0.0099 % off 2 ms later (at most 0.1 %), vdiv
       0.060 mV off ve1/2 (at most 1 mV), peak 0.04 %; ready high before the supply reached
       1.62 V, and only while Vref was above its operating point
     - 1441 s
   * - fast (e877953)
     - met: Vref within 1 % as the ramp ends, 0.00008 % off 2 ms later, vdiv within 0.001 mV,
       peak 0.02 %; ready high before the supply reached 1.62 V, and never while Vref was more
       than 0.0043 % below its operating point
     - 1427 s
   * - tt (59b7069)
     - met: Vref within 1 % as the ramp ends, 0.00002 % off 2 ms later, vdiv within 0.001 mV,
       peak 0.02 % above the operating point
     - 309 s
   * - slow (59b7069)
     - met: Vref within 1 % as the ramp ends, 0.015 % off 2 ms later (at most 0.1 %), vdiv
       0.090 mV off ve1/2 (at most 1 mV), peak 0.05 %
     - 284 s
   * - fast (59b7069)
     - met: Vref within 1 % as the ramp ends, 0.00008 % off 2 ms later, vdiv within 0.001 mV,
       peak 0.02 %
     - 257 s
   * - tt (fec42d4)
     - met: Vref within 1 % as the ramp ends, under 0.0001 % off 2 ms later, vdiv within 0.001 mV
     -
   * - slow (fec42d4)
     - missed: vdiv 1.07 mV off ve1/2 and Vref 0.18 % off 2 ms after the ramp (at most 1 mV
       and 0.1 %). The waveform of the same deck has Vref 0.4 % high as the ramp ends.
     -
   * - slow (52fe798)
     - missed: vdiv 0.96 mV off ve1/2 (met) and Vref 0.157 % off (at most 0.1 %) 2 ms after
       the ramp
     -
   * - fast (fec42d4)
     - no figure: ngspice had not finished the 12 ms transient after 30 minutes
     -

Before the hold, the VBE loop was at its limit (vg2 near 0.1 V) at slow from about 1.05 V to
1.37 V of supply, and when it came out its amplifier's output had wound up, so the loop
overshot (vr2 40 mV above vdiv) for about 0.6 ms after the equaliser had let go, and the lvt
divider drained the pair's gate charge only slowly at 0 C. The limit detector now starts the
hold throughout that stretch, which keeps drive down and the timer empty, so the equaliser
lets go only once the loop regulates. The stall at fast is described in the design notes
(Simulation).

The model over temperature, supply and mismatch
-----------------------------------------------

``make model`` ran the model's block simulations on commit 50d3988, with the three drawn
cells extracted, and printed these figures (model only, no whole-circuit run). Vref over
0 to 70 C in 5 C steps, as simulated and with the resistors' coefficient of the kit's card on
R1, R2 and R3 alone:

.. list-table::
   :header-rows: 1

   * - corner
     - as simulated (mV)
     - box (ppm/C)
     - with the coefficient (mV)
     - box (ppm/C)
   * - tt
     - 598.51 to 600.16
     - 39.2
     - 599.45 to 600.25
     - 19.1
   * - slow
     - 598.77 to 600.50
     - 41.1
     - 599.81 to 600.56
     - 17.7
   * - fast
     - 598.07 to 599.70
     - 38.9
     - 599.00 to 599.79
     - 18.9
   * - sf_cold
     - 597.82 to 599.23
     - 33.7
     - 598.49 to 599.44
     - 22.6

At tt over 75 points (1.62, 1.71, 1.8, 1.89 and 1.98 V, 0 to 70 C in 5 C steps) Vref stays
within 598.49 to 600.17 mV, and its slope against the supply is 0.05 to 0.12 mV/V. The model's
mismatch terms at tt add up to 0.366 % and its noise at 1 kHz to 1.10 uV/rtHz. The datasheet
lists them term by term.
