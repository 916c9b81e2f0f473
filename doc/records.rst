Records of the long runs
========================

These runs are too long or too many for CI. Each is a make target, run once on the commit
named below, with gm_core, gm_ota_err and gm_outmirror extracted from their layouts (C only)
and the other cells as schematics. Failures are recorded as they came out.

Crossings
---------

``make crossings`` ran op, psrr, stb_core, stb_vbe and startup at each crossing of the
specification's ranges, on commit fec42d4. The stability and start-up benches run at 0 C and
70 C at every crossing, and their two figures are given in that order. The start-up figure is
the time to 1 % from a 10 us supply ramp.

.. list-table::
   :header-rows: 1

   * - crossing
     - Vref (mV)
     - supply current (uA)
     - rejection at 100 Hz (dB)
     - error loop phase margin (deg)
     - error loop gain (dB)
     - VBE loop phase margin (deg)
     - start-up (us)
   * - ss, low R and C, 1.62 V, 0 C
     - 600.12
     - 1.404
     - 58.4
     - 61.0, 61.0
     - 37.7, 38.9
     - 65.5, 63.2
     - 199.6, 151.5
   * - ff, low R and C, 1.62 V, 70 C
     - 598.04
     - 1.546
     - 69.3
     - 61.1, 61.1
     - 37.6, 38.9
     - 64.9, 62.0
     - 188.1, 140.1
   * - ff, high R and C, 1.62 V, 70 C
     - 597.82
     - 1.143
     - 66.9
     - 61.9, 62.1
     - 37.6, 38.7
     - 69.2, 66.2
     - 293.2, 213.7
   * - sf, 1.62 V, 0 C (the sf_cold corner of sign-off)
     - 599.02
     - 1.192
     - 57.5
     - 61.4, 61.5
     - 36.5, 38.5
     - 68.1, 66.0
     - 247.4, 185.9
   * - fs, 1.62 V, 0 C
     - 600.04
     - 1.192
     - 67.9
     - 61.6, 61.7
     - 38.1, 38.9
     - 66.1, 63.4
     - 243.1, 180.5
   * - sf, 1.98 V, 70 C
     - 597.52
     - 1.324
     - 61.9
     - 61.0, 61.2
     - 38.8, 39.3
     - 67.7, 65.6
     - no figure at 0 C (see below), 173.7 at 70 C
   * - fs, 1.98 V, 70 C
     - 597.90
     - 1.322
     - 69.1
     - 61.2, 61.4
     - 38.9, 39.4
     - 65.8, 63.2
     - 232.0, 173.7
   * - ss, high R and C, 1.62 V, 70 C
     - 598.70
     - 1.144
     - 63.6
     - 61.8, 62.0
     - 37.6, 38.7
     - 70.1, 67.8
     - 314.6, 234.5

Every crossing starts and meets the rows of the specification. The supply current of
1.546 uA at ff with low R at 1.62 V and 70 C is above the 1.5 uA that the specification sets at
tt, 1.8 V and 27 C only. The headroom margins stay at least 205 mV (vg above the error pair's
source), 287 mV (VBE tail) and 220 mV (VBE output nfet), all at sf and 0 C.

Missed: sf at 1.98 V and 0 C (the 0 C end of the sf, 1.98 V crossing). Vref is within 1 % from
about 300 us, but it settles at 598.25 mV, 0.84 mV under the .op value, with vdiv 0.88 mV under
ve1/2 at 500 us and draining slowly. The start-up bench therefore gives no figure, because its trace
must end within 0.1 % of the .op value.

Mismatch
--------

``make mismatch`` ran the op bench at tt with 300 fixed-seed mismatch samples (seeds 1 to 300,
signoff's sample numbering) on commit fec42d4. Every sample gave a figure from the settled end
of its transient.

.. list-table::
   :header-rows: 1

   * - samples
     - mean (mV)
     - least and greatest (mV)
     - sigma/mean
     - 95 % interval of sigma/mean
   * - 300
     - 600.094
     - 594.742, 606.763
     - 0.349 %
     - 0.323 to 0.379 %

The whole 95 % interval lies under the 0.4 % of the stretch row, which the 30 samples of
sign-off cannot show.

.. image:: mismatch.png

Start from a 10 ms supply ramp
------------------------------

``make ramp`` ran the supply_ramp bench on commit fec42d4 at tt, slow and fast. The figures are
taken 2 ms after the ramp ends, against the .op value.

.. list-table::
   :header-rows: 1

   * - corner
     - result
   * - tt
     - met: Vref within 1 % as the ramp ends, under 0.0001 % off 2 ms later, vdiv within 0.001 mV
   * - slow
     - missed: vdiv 1.07 mV off ve1/2 and Vref 0.18 % off 2 ms after the ramp (at most 1 mV
       and 0.1 %). The waveform of the same deck has Vref 0.4 % high as the ramp ends.
   * - fast
     - no figure: ngspice had not finished the 12 ms transient after 30 minutes

At slow the VBE loop is at its limit (vg2 near 0.1 V) from about 1.05 V to 1.37 V of supply,
and when it comes out its amplifier's output has wound up on its 10 pF, so the loop overshoots
(vr2 40 mV above vdiv) for about 0.6 ms after the equaliser has let go. The pair's gate charge
moves vdiv by several millivolts, which the lvt divider drains only slowly at 0 C. The three
timers tried are in the design notes.
