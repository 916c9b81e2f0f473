gainmatch-reference datasheet
=============================

gainmatch-reference is an untrimmed 0.6 V current-mode bandgap reference on SKY130 (sky130A)
for the always-on supervisor and sleep-mode rail of a power-management chip. It draws about
1.33 uA from a 1.62 to 1.98 V supply, works from 0 to 70 C and holds its mismatch spread to
about 0.35 % (sigma/mean) without trim.

A Banba core with an emitter ratio of 24 and a mirror ratio of 3 makes a PTAT current of about
96 nA at 27 C. A second amplifier forces half of VEB1, from two lvt pfet diodes in series,
onto R2, and both currents sum into R3:

    Vref = R3 * (a1 * dV / R1 + a2 * vdiv / R2),   dV = VEB1 - VEB2,   vdiv = VEB1 / 2

Every pfet mirror is a degenerated unit with 0.2 V across its res_xhigh_po segments, which
divides its threshold mismatch by about seven, and the emitter ratio makes the PTAT drop
(115 mV) large against the error amplifier's offset.

Block diagram and pins
----------------------

::

        vdd ──────────┬─────────────┬──────────────┬──────────────┐
                      │             │              │              │
              M1 (3)  M2 (1)   M3 (1)         M4 (1)          M5 (1)   every pfet a
             degenerated units on vg         units on vg2              degenerated unit
                │        │        │             │                │
   ve1 ─────────┤   vr1 ─┤        │        vr2 ─┤                │
    │           │    R1  │        │         R2  │                │
   Q1 (1)       │   Q2 (24)       └──────────── │ ──────── vref ─┴── R3 ── vss
                │                               │
  gm_ota_err: vr1 - ve1 ──> vg        gm_ota_vbe: vr2 - vdiv ──> nfet ──> diode unit on vg2
  gm_divider: vdiv = ve1 / 2          gm_startup: pulls vg low at zero current
  gm_control: pd switches, and the hold on the VBE amplifier's output
  gm_ready: ready, low until Vref can be used
  gm_load: 12 pF MIM on vref

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - pd
     - input
     - power-down, vdd domain, high to stop the block; tie to vss where it is always on
   * - vref
     - output
     - 600 mV from R3 (about 2.6 MOhm at tt), for MOS gates only
   * - ready
     - output
     - reference good, vdd domain CMOS output: never high while Vref is more than 1 % below its
       operating point (Operating modes)

Operating conditions
--------------------

The supply is 1.62 to 1.98 V and the temperature 0 to 70 C. The output carries its own 12 pF
of MIM, placed in gm_top, and drives the gates of the supervisor's comparator pair. Every bench
feeds vdd from a 10 us ramp through 100 Ohm, loads vref with an nfet pair (W = 4 um,
L = 1 um) and ready with a kit inverter (W = 1 and 0.5 um, L = 0.15 um) on the block's own
supply. pd is driven through 1 kOhm with 10 ns edges, or from a kit inverter on the block's
own supply where the supply moves.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - resistors and capacitors
     - supply
     - temperature
   * - tt
     - tt
     - typical
     - 1.8 V
     - 27 C
   * - slow
     - ss
     - high
     - 1.62 V
     - 0 C
   * - fast
     - ff
     - low
     - 1.98 V
     - 70 C
   * - sf_cold
     - sf
     - typical
     - 1.62 V
     - 0 C

sf_cold is the crossing of the ranges with the lowest supply rejection, held as a fourth
corner. Rows that name both temperature ends run at 0 C and 70 C at each corner.

Results
-------

Every transistor figure below comes from ``signoff run signoff/gainmatch.toml`` in the CI run
on commit 0a9c3d9, with every leaf extracted from its layout (capacitance only, marked E). Each
leaf is extracted on its own and joined by the schematic of gm_loop and gm_load, so the wiring
between the leaves is left out. The block as placed, extracted flat with that wiring, is
simulated for Vref, the supply current, the 100 Hz rejection and the start-up only (Drawn cells). With its
wiring its rejection at 100 kHz is 39.9, 41.0, 38.2 and 39.7 dB at tt, slow, fast and sf_cold,
under the 40 dB of the project's own row at three corners (printed, not judged, by
signoff/gm_top.toml in the CI run on a50f86a), and it peaks over +3 % after the paused ramp at
tt. The event rows and the 100 kHz rows below are those of the leaves alone.
Model figures (marked M) come from the model benches of the same run, or from
``make model`` on commit 50d3988 where marked M50, and figures marked R from the records of the
long runs, which name their commits. The tc, model and psrr benches read the operating point,
and the event benches meet their event 100 us into a transient from it (design notes, Sign-off
time).

.. list-table::
   :header-rows: 1

   * - row of the specification
     - limit
     - tt
     - slow
     - fast
     - sf_cold
     - from
   * - Vref (mV)
     - 594 to 606 at tt, 582 to 618 elsewhere
     - 599.99
     - 600.14
     - 598.36
     - 598.91
     - E, op
   * - sigma/mean of Vref
     - at most 0.6 %, stretch 0.4 %
     - 0.391 % (30 samples), 0.344 % (300 samples), 0.366 % (model)
     - not run
     - not run
     - not run
     - E, op; R; M50
   * - box temperature coefficient, 0 to 70 C, resistors flat as ngspice runs the kit (ppm/C)
     - 50 at tt, 100 elsewhere
     - 29.1
     - 30.7
     - 28.9
     - 24.3
     - E, tc
   * - the model's box with the coefficient on R1, R2 and R3 alone (ppm/C)
     - 30 at tt (own row), 100 elsewhere (own row)
     - 28.5
     - 26.9
     - 28.1
     - 32.8
     - M, model_tc
   * - supply current (uA)
     - 1.5 at tt
     - 1.333
     - not judged
     - not judged
     - not judged
     - E, op
   * - rejection at 100 Hz (dB)
     - at least 40
     - 63.9
     - 56.5
     - 67.4
     - 56.6
     - E, psrr
   * - rejection at 10 kHz (dB)
     - none
     - 32.0
     - 32.3
     - 31.7
     - 31.6
     - E, psrr
   * - rejection at 100 kHz (dB)
     - stretch, at least 20
     - 41.5
     - 42.2
     - 40.2
     - 41.3
     - E, psrr
   * - start-up to 1 %, 0 C and 70 C (us)
     - at most 500
     - 323, 251
     - 437, 337
     - 236, 182
     - 327, 245
     - E, startup
   * - error loop phase margin, 0 C and 70 C (deg)
     - at least 50
     - 61.8, 62.0
     - 62.3, 62.5
     - 61.2, 61.3
     - 62.0, 62.0
     - E, stb_core
   * - VBE loop phase margin, 0 C and 70 C (deg)
     - at least 50
     - 74.0, 71.8
     - 75.9, 74.2
     - 71.2, 68.8
     - 74.5, 72.9
     - E, stb_vbe
   * - output noise at 1 kHz (uV/rtHz)
     - at most 3
     - 1.13 (1.10 model)
     - not run
     - not run
     - not run
     - E, noise; M50
   * - model against transistors, 0 C and 70 C (mV)
     - at most 3
     - 0.004, 0.003
     - 0.005, 0.002
     - 0.001, 0.003
     - 0.002, 0.001
     - E and M, model

The noise figure restores the thermal noise of every res_xhigh_po body, which the kit's model
leaves silent in ngspice (0.95 uV/rtHz without it). The 30 fixed-seed mismatch samples drew new
values once every leaf was extracted, because extraction reorders each leaf's devices and the
kit draws mismatch per instance in netlist order. They give 0.391 %, which meets the 0.4 %
stretch (0.407 % on commit 78e9118 with three leaves extracted). The 300-sample figure is from
commit 102cda1 with every leaf extracted (R). The other crossings of the ranges were run once
outside CI on commit 71f71ce (Records of the long runs, crossings). The model's box leaves out
the coefficient of every other res_xhigh_po segment (The model).

Rows of the project's own, same run (E):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - sf_cold
   * - error loop gain at 1 Hz, 0 C and 70 C (dB)
     - at least 32.9
     - 38.6, 39.2
     - 37.6, 38.7
     - 38.9, 39.5
     - 36.5, 38.5
   * - VBE loop gain at 1 Hz, 0 C and 70 C (dB)
     - at least 56.7
     - 63.5, 62.7
     - 63.1, 62.5
     - 63.9, 63.0
     - 63.6, 63.1
   * - rejection at 100 Hz (dB)
     - at least 46
     - 63.9
     - 56.5
     - 67.4
     - 56.6
   * - rejection at 100 kHz, with the output filter (dB)
     - at least 40
     - 41.5
     - 42.2
     - 40.2
     - 41.3
   * - abs(vdiv - ve1/2) 500 us after start, 0 C and 70 C (mV)
     - at most 1
     - 0.13, 0.08
     - 0.85, 0.05
     - 0.08, 0.00
     - 0.18, 0.49
   * - recovery to 1 % after dips to 1.0, 0.5 and 0 V (us)
     - at most 500
     - 166, 195, 199
     - 244, 263, 271
     - 75, 144, 148
     - 196, 204, 210
   * - Vref error 2 ms after those dips (%)
     - at most 0.1
     - 0.0000, 0.0000, 0.0000
     - 0.003, 0.004, 0.005
     - 0.0000, 0.0000, 0.0000
     - 0.037, 0.040, 0.043
   * - abs(vdiv - ve1/2) 2 ms after those dips (mV)
     - at most 1
     - 0.000, 0.000, 0.000
     - 0.02, 0.02, 0.03
     - 0.000, 0.000, 0.000
     - 0.23, 0.25, 0.27

The dip rows recover more slowly than before power-down was added (at most 87 us on commit
50d3988), because a collapsed core now restarts through a kick held under a microamp and a
hold of about 25 us on the VBE amplifier (design notes). The 12 pF output filter slows the last
part of the recovery further (at most 211 us with 2 pF on vref, on commit 582b64f).

Headroom at the operating point
-------------------------------

Each margin is a row of the project's own, same run (E).

.. list-table::
   :header-rows: 1

   * - margin (mV)
     - needed
     - tt
     - slow
     - fast
     - sf_cold
   * - vg above the error pair's source
     - 150
     - 501
     - 273
     - 759
     - 210
   * - error amplifier tail VDS
     - 100
     - 197
     - 209
     - 170
     - 237
   * - M1 VSD
     - 200
     - 899
     - 690
     - 1130
     - 692
   * - VBE amplifier tail VSD
     - 100
     - 582
     - 322
     - 882
     - 288
   * - VBE pair VSD on its drive side
     - 100
     - 535
     - 568
     - 483
     - 640
   * - VBE output nfet VDS
     - 100
     - 532
     - 260
     - 852
     - 226
   * - M4 VSD
     - 200
     - 1238
     - 1020
     - 1479
     - 1022

Operating modes
---------------

In normal operation pd is low and no switch of the block moves. The VBE amplifier's limit
detector compares the source of its output nfet with that of a sixth-scale replica on the same
gate. While the output nfet is saturated the two agree, and the detector stays low. When the
supply is too low for vg2 to carry the CTAT current, the output nfet leaves saturation, the
detector fires, and a hold of about 25 us pulls the amplifier's drive node down to the output
nfet's threshold and empties the divider's equaliser timer. The start-up cell's kick starts the
same hold. The CTAT leg therefore returns from below after every event instead of winding up.

With pd high, vg and vg2 are pulled to vdd, which stops every mirror unit and both amplifiers'
bias legs, the drive node is pulled to vss, the kick is gated off and the equaliser timer is
emptied. vref falls to vss through R3. Every switch on vg, vg2, drive or the timer has L of at
least 0.5 um, so that its leakage stays in the picoamperes at fast and 70 C. When pd falls the
block starts as from a supply ramp.

Power-down and wake-up, same run (E). pd rises 100 us into a transient from the operating
point, the current is averaged 0.5 to 1 ms later, and pd falls after 1 ms. At tt and 27 C the
operating point came out with the VBE loop off, so that run starts from zero on a 10 us supply
ramp and meets pd 1 ms later.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - sf_cold
   * - supply current with pd high, 0 C and 70 C (nA)
     - at most 10, and 1 at 27 C at tt
     - 0.98, 1.17 (1.04 at 27 C)
     - 0.89, 1.08
     - 1.16, 1.37
     - 0.88, 1.10
   * - wake-up to 1 % after pd falls, 0 C and 70 C (us)
     - at most 500
     - 337, 269
     - 455, 354
     - 245, 200
     - 335, 258
   * - peak Vref after pd falls, 0 C and 70 C (%)
     - at most +10
     - 0.0, 0.0
     - 0.0, 0.0
     - 0.0, 0.0
     - 0.1, 0.1
   * - Vref error 2 ms after pd falls, 0 C and 70 C (%)
     - at most 0.1
     - not judged
     - 0.005, 0.001
     - not judged
     - 0.044, 0.033
   * - recovery after a 5 us pd pulse, after pd is released half way up a 100 us ramp, and after a 100 us pd pulse in a sag to 1.2 V (us)
     - at most 500
     - 331, 254, 132
     - 485, 404, 293
     - 222, 142, 8
     - 360, 295, 176
   * - peak Vref after the same three events (%)
     - at most +10
     - 0.0, 0.0, 0.0
     - 0.0, 0.0, 0.0
     - 0.0, 0.0, 1.0
     - 0.1, 0.5, 0.1

Supply events, same run (E). Each sag starts 100 us into a transient from the operating
point, with 10 us edges, and the paused ramp goes to 1.3 V in 10 us, holds 700 us and goes on
to vdd in 10 us. Peaks are above the operating point, and a negative peak means that Vref came
back from below without passing it. The 2 ms rows are judged at slow and sf_cold, where the
divider's lvt diodes carry the least current and drain slowest.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - sf_cold
   * - limit detector during the 1.2 V sag (V)
     - at least 1, where the limit is reached
     - 1.20
     - 1.21
     - low, both loops regulate
     - 1.20
   * - peak Vref after sags to 1.2 V and 1.4 V (%)
     - at most +3
     - -0.00, 1.29
     - 0.00, 1.29
     - 1.86, 1.94
     - 0.04, 0.05
   * - peak Vref after the paused ramp (%)
     - at most +3
     - 2.63
     - -0.00
     - 2.22
     - 0.04
   * - back within 1 % after sags to 1.2 V and 1.4 V (us)
     - at most 500
     - 61, 21
     - 119, 40
     - 16, 23
     - 130, 91
   * - back within 1 % after the paused ramp (us)
     - at most 500
     - 54
     - 105
     - 24
     - 138
   * - Vref error 2 ms after sags to 1.2 V and 1.4 V, and after the paused ramp (%)
     - at most 0.1
     - not judged
     - 0.019, 0.005, 0.022
     - not judged
     - 0.004, 0.000, 0.001
   * - abs(vdiv - ve1/2) 2 ms after the same (mV)
     - at most 1
     - not judged
     - 0.11, 0.03, 0.13
     - not judged
     - 0.02, 0.00, 0.01
   * - limit detector 400 to 800 us after a 10 us ramp to 1.62 V (uV)
     - at most 0.1 V
     - 10.80
     - 5.96
     - 0.03
     - 7.06
   * - peak Vref during a start from a 10 us ramp, 0 C and 70 C (%)
     - at most +10
     - 0.1, 0.0
     - 0.0, 0.0
     - 0.5, 0.0
     - 0.3, 0.1

The equaliser lets go after every start: its enable reads under 1 uV 800 us after a ramp to
1.62 V at every corner. Where both loops regulate through the event (sags to 1.4 V, the sag to
1.2 V at fast, the paused ramp at tt and fast), the peak is the 10 us supply step itself. It
reaches vref through vg and vg2, which lag the supply by tens of millivolts, and through the
drain junctions of M3 and M5 to their wells on vdd. With the leaves alone, R3 and the 12 pF
output filter hold these peaks to at most 2.63 %, after the paused ramp at tt. With 2 pF on
vref they reached 6.50 % on commit 582b64f (design notes, Output filter). The block as placed
peaks over +3 % after the paused ramp at tt (Results).

Reference-good output
~~~~~~~~~~~~~~~~~~~~~

ready is a vdd-domain CMOS output that is high only while Vref can be used. It is low while pd
is high and while the kick, the hold or the VBE loop's limit detector is asserted. It is also
low while the error loop's output has less than about 100 to 120 mV of room above the error
pair's tail, while the supply falls faster than about 10 mV/us, and while the divider's
equaliser runs. The equaliser runs after every start, wake-up and hold until its timer has run
out, and the timer counts only while the VBE loop regulates. ready therefore stays low through
a start from zero and through the CTAT leg's recovery after an event. Once every condition has
cleared, ready rises after a delay of about 50 us at tt, which lets Vref catch up behind R3 and
the 12 pF filter.

A fast fall of the supply sets ready low after some 50 mV of the fall, before the lag of the
mirror gates takes Vref out of its band. On a slow fall the headroom comparator sets it low some
80 to 145 mV of supply before Vref leaves its band, whereas the limit detector alone would fire
only after Vref had left it (design review, DR31). A step down within the operating range that
is faster than about 10 mV/us also sets ready low, because Vref dips in such a step as well. A
10 us step from 1.98 to 1.62 V at fast took Vref 1.11 % below its operating point, and ready was
low from 2.7 us into the step for 62 us. The same step from 1.8 V at tt (a dip of 0.52 %) set
ready low for 69 us. Both steps were run on the sag bench with a sag to 1.62 V on commit e0cac77
(E), and neither is a row.

ready, same run (E). Every event bench reads, over its whole trace, the lowest Vref while ready
is high against the operating point, and the time from the supply reaching 1.62 V, or pd
falling, to ready rising for good. A sample next to one where ready is high counts as high. The
descent starts at the operating point, lowers the supply at 1 mV/us to 1.0 V, holds it for
100 us and brings it back at the same rate.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - sf_cold
   * - lowest Vref while ready is high, every event bench and the descent (%)
     - at least -1
     - -0.20
     - -0.25
     - -0.18
     - -0.36
   * - ready rising after a start from a 10 us ramp, 0 C and 70 C (us)
     - at most 1000
     - 504, 384
     - 647, 483
     - 391, 302
     - 485, 362
   * - ready rising after pd falls, 0 C and 70 C (us)
     - at most 1000
     - 495, 381
     - 635, 479
     - 383, 299
     - 473, 358
   * - largest ready rising after a dip, a sag, the paused ramp and the pd events (us)
     - at most 1000
     - 329, 203, 65, 463
     - 442, 294, 278, 659
     - 242, 52, 50, 313
     - 340, 259, 264, 493
   * - supply on the descent at which ready falls, Vref first leaves 1 % below its operating
       point, and the limit detector fires (V)
     - none
     - 1.418, 1.302, 1.227
     - 1.462, 1.380, 1.307
     - 1.347, 1.204, 1.098
     - 1.527, 1.417, 1.364
   * - ready falling above Vref leaving its band, on the descent (mV)
     - at least 20
     - 116
     - 81
     - 144
     - 110

On the way back up from the descent ready is high again before the supply reaches 1.62 V at
every corner. The plot below shows ready at tt through a start from a 10 us ramp, a 400 us sag
to 1.2 V and a 1 ms pd pulse, the start and the pulse at 0 C (E, same run, drawn by
``python3 doc/plots.py``).

.. image:: ready.png

The model
---------

gainmatch/model.py solves the circuit's own equations:

    Vref = R3 * (a1 * I2 + a2 * I4)
    I2 = (VEB1(I1) - VEB2(I2) + Vos_err) / R1,   I1 = m * I2 - Idiv
    I4 = (f * VEB1(I1) + Vos_vbe) / R2

Every parameter comes from a block simulation at the same corner and temperature, made by the
model bench through the same kit header and cell netlists as every other bench, so the drawn
cells are their extracted netlists.

.. list-table::
   :header-rows: 1

   * - block
     - cells
     - what it gives
   * - pnp pair
     - gm_core, mirrors off, equal emitter currents of 20 to 800 nA
     - VEB1 and VEB2 against current, so dV and VEB1 at any I1 and I2
   * - resistors
     - gm_outmirror, M4 and M5 off, at the operating voltages
     - R1, R2 and R3
   * - mirrors
     - gm_core and gm_outmirror on one gate sweep, drains at their operating voltages
     - m, a1 and a2 against current, and vg and vg2 at each current
   * - divider
     - gm_divider with ve1 held and the equaliser let go
     - f = vdiv/VEB1 and the divider's current Idiv
   * - amplifiers
     - gm_ota_err and gm_ota_vbe, each held by a servo at the output its loop needs
     - Vos_err and Vos_vbe against vg and vg2

At every corner and both temperature ends the model bench also runs the whole reference from
its operating point and prints the difference at the settled end (E and M, same run). The
largest is 5.3 uV (slow, 0 C), and dV agrees within 2.2 uV everywhere.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - model (mV)
     - transistors (mV)
     - model dV (mV)
     - transistors' dV (mV)
   * - tt, 0 C
     - 599.79
     - 599.78
     - 104.826
     - 104.824
   * - tt, 70 C
     - 598.80
     - 598.80
     - 131.562
     - 131.560
   * - slow, 0 C
     - 600.16
     - 600.15
     - 104.909
     - 104.907
   * - slow, 70 C
     - 599.06
     - 599.06
     - 131.613
     - 131.611
   * - fast, 0 C
     - 599.32
     - 599.32
     - 104.721
     - 104.719
   * - fast, 70 C
     - 598.36
     - 598.36
     - 131.458
     - 131.456
   * - sf_cold, 0 C
     - 598.80
     - 598.80
     - 104.756
     - 104.754
   * - sf_cold, 70 C
     - 598.11
     - 598.11
     - 131.542
     - 131.541

ngspice drops the temperature coefficient of res_xhigh_po, so the transistors are judged as
simulated, with every resistor flat. The model reads tc1 = -1.47e-3 - 5e-7 Rsheet and
tc2 = 2.7e-6 (tnom 25 C) from the kit's card at each resistor corner, scales R1, R2 and R3 by
it and solves again. It leaves every other res_xhigh_po segment at its 25 C value, though each
carries the same coefficient on silicon, so its box is not the block's. The ratios
cancel it, but I1 grows faster than PTAT at 70 C, VEB1 rises with it, and the falling simulated
curve turns into an arch (see the plot of Vref over temperature).

.. list-table::
   :header-rows: 1

   * - corner
     - as simulated, model (mV)
     - box (ppm/C)
     - with the coefficient on R1, R2 and R3, model (mV)
     - box (ppm/C)
   * - tt
     - 598.80 to 600.03
     - 29.1
     - 599.18 to 600.38
     - 28.5
   * - slow
     - 599.06 to 600.36
     - 30.8
     - 599.55 to 600.68
     - 26.9
   * - fast
     - 598.36 to 599.58
     - 29.0
     - 598.73 to 599.91
     - 28.1
   * - sf_cold
     - 598.11 to 599.13
     - 24.4
     - 598.23 to 599.61
     - 32.8

These come from the model_tc bench of the same run (M), which samples every 10 C as the tc
bench does. As simulated, the model's boxes agree with the tc bench's within 0.1 ppm/C (29.1
against 29.09 ppm/C at tt). The CTAT weight is centred between the box as simulated and the
model's box with the coefficient on R1, R2 and R3 at tt, and both are at most 30 ppm/C there.
With the coefficient on every segment the block's box at tt is over the project's own
30 ppm/C, though within the specification's 50 ppm/C.

Over the whole supply range (1.62 to 1.98 V in five steps) and 0 to 70 C in 5 C steps at tt, the
model's Vref stays within 598.49 to 600.17 mV, and its supply slope at DC is 0.05 to
0.12 mV/V. This grid of 75 points is a model record, too long for CI.

Mismatch, term by term at tt (M), against the budget of the architecture and the two
300-sample runs (R, 0.349 % and 0.372 %, two independent sets of draws, pooled 0.361 % with a
95 % interval of 0.341 to 0.382 %). Each term is the model's sensitivity times
the kit's per-device figure: 1.662 % of saturation current per pnp, 5.856 mV um (pfet_01v8),
3.356 mV um (nfet_01v8) and 10.89 mV um (pfet_01v8_lvt) of threshold over sqrt(W L), and
4.64 % um of resistance over sqrt(W L) per segment. The amplifiers' and the divider's terms
come from a copy of the cell for every fet, with 1 mV in series with its gate. Beta's share
(5.5 % of beta moves a collector current by about 0.3 %) is left out.

.. list-table::
   :header-rows: 1

   * - source
     - model sigma/mean
     - budget
   * - saturation current of Q1, and of the 24 units of Q2
     - 0.210 %, 0.035 %
     - 0.20 %
   * - error amplifier's offset
     - 0.173 %
     - 0.15 %
   * - M1 (three units), M2 and M3
     - 0.012 %, 0.090 %, 0.069 %
     - 0.03 % and 0.13 %
   * - M4 and M5
     - 0.091 %, 0.091 %
     - 0.17 %
   * - VBE amplifier's offset
     - 0.107 %
     - 0.08 %
   * - divider
     - 0.056 %
     - 0.06 %
   * - R1, R2 and R3
     - 0.061 %, 0.053 %, 0.093 %
     - 0.12 %
   * - total, root sum of squares
     - 0.366 %
     - 0.36 %

Noise at 1 kHz, term by term at tt (M50), against 1.153 uV/rtHz from the noise bench on the same
commit (1.128 uV/rtHz in the CI run above). The
amplifiers', divider's and mirror units' densities come from block .noise runs with the
resistor noise restored as in the noise bench. The resistors and the pnps' shot noise are
computed. The model is 5 % under the bench.

.. list-table::
   :header-rows: 1

   * - source
     - uV/rtHz at vref
   * - error amplifier
     - 0.726
   * - divider
     - 0.457
   * - M4 and M5
     - 0.333
   * - R1
     - 0.310
   * - M2 and M3
     - 0.293
   * - VBE amplifier
     - 0.277
   * - R3
     - 0.209
   * - R2
     - 0.207
   * - Q2 shot
     - 0.108
   * - Q1 shot and M1
     - 0.069
   * - total
     - 1.099

Curves
------

The curves of the transistors were drawn by ``python3 doc/plots.py`` from the CI run on commit
0a9c3d9, with every leaf extracted: rejection, noise, start-up, the supply events and ready's
timing. Vref over
temperature was drawn by ``make plots`` from the CI run on commit 59b7069 and the model records
named beside it, and was not redrawn. It shows the block as it was then, with 2 pF on vref
and without ready, which does not move Vref's settled value, and its transistor points were
read 1.2 ms after a start, 66 uV under the settled value at tt and 0 C (design notes, Sign-off
time). The mismatch histogram is from the 300-sample run named below it, drawn by ``python3 doc/plots.py``,
and was not redrawn for the run on 102cda1 with every leaf extracted (0.344 %, Records of the
long runs), because the model's records that it draws beside the samples were not made again.

Vref over temperature at each corner: the transistors (E) and the model, as simulated and with
the coefficient on R1, R2 and R3 alone (M).

.. image:: vref_temperature.png

The 300-sample run at tt on commit e877953 (R) and the model's sigma on the same commit (M, 0.367 %).

.. image:: mismatch.png

Supply rejection over frequency at each corner (E).

.. image:: psrr.png

Output noise at tt, with the resistor noise restored and with the kit's models alone (E).

.. image:: noise.png

Start-up from a 10 us supply ramp at each corner and both temperature ends (E).

.. image:: startup.png

Recovery after 50 us dips of the supply to 1.0, 0.5 and 0 V at each corner (E). Time runs
from the return of the supply, and the band is 1 % of the operating point.

.. image:: supply_events.png

Recovery after a 400 us sag to 1.2 V and after pd falls at 0 C, at each corner (E). Time runs
from the end of the event, and the band is 1 % of the operating point.

.. image:: events.png

Integration
-----------

The block needs vdd, vss and pd. pd is a vdd-domain input, high to stop the block, and must be
tied to vss where the block is always on. ready is a vdd-domain CMOS output for a logic gate on
the block's own supply. vref is the top of R3, fed by two current mirrors, so its source
resistance is about 2.6 MOhm at DC. It must not carry a DC load: each nanoampere drawn lowers
Vref by about 2.6 mV. A MOS gate is the intended load, and the junction of any switch on vref
adds its leakage.

Capacitance on vref sits outside both loops, so it does not bear on their stability. It
forms a pole with R3 (about 5 kHz with the 12 pF inside the block), which filters the output
noise and the supply's steps and slows the output's settling after a disturbance. R3 times the
load adds about 17 to 25 us to the start and the wake-up at slow for each picofarad above
10 pF (design notes, Output filter). The recovery after a 5 us pd pulse at slow takes 485 us
of its 500 us with each leaf extracted alone, and with 14 pF on vref it took more than 500 us in
those runs, so the comparator's input and its route should add well under 1 pF.

The figures of this paragraph are those of the leaves extracted alone (Results). From a
supply ramp of 10 us, Vref is within 1 % in at most 437 us (slow, 0 C), and it
overshoots by at most 0.7 % while the VBE loop comes up. After pd falls it is within 1 % in at
most 485 us, with at most 1.0 % of overshoot. A supervisor should ignore its comparator while
ready is low, which lasts at most 659 us after the supply reaches 1.62 V or pd falls. After a
dip or a sag of the supply the start-up cell, the hold and the divider's equaliser run again as
needed: Vref is back within 1 % in at most 271 us and within 0.044 % 2 ms later. A step of the
supply that both loops ride out reaches vref through the output filter, by up to 2.63 % for
0.5 V in 10 us at tt, for some tens of microseconds, and by over 3 % in the block as placed.

The block should sit beside the supervisor's comparator, with vref as a short route over
ground and away from switching nets. Because of the 2.6 MOhm source, 1 fF of coupling from a
1.8 V edge moves vref by about 0.15 mV, which decays with R3 and the load (about 32 us with
12 pF). The comparator's input pair should be of a size whose gate leakage stays in the
picoamperes at 70 C, and its kickback should be small against the 12 pF.

Drawn cells
-----------

The block is drawn as gm_top, 636.9 um by 293.2 um (0.187 mm2), from its nine leaves. The
leaves sit in two rows on either side of one routing channel, whose tracks run on metal3 with
vref and vdiv each between vss shields. The block's ports are metal3 pins at its left edge,
which the LEF abstract (build/layout/gm_top.lef, written by layout/gm_top.tcl) gives as
follows, from the block's lower left corner:

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - x (um)
     - y (um)
   * - vss
     - met3
     - 0
     - 71.815 to 74.815
   * - vref
     - met3
     - 0
     - 75.515 to 76.015
   * - ready
     - met3
     - 0
     - 89.915 to 90.415
   * - pd
     - met3
     - 0
     - 97.115 to 97.615
   * - vdd
     - met3
     - 0
     - 98.315 to 101.315

vref leaves the block between the vss track below it and a vss shield above it.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - matching
   * - gm_core
     - 24892
     - Q1 at the centre of a 5 x 5 pnp array; M1 (three units), M2 and M3 interdigitated with end
       dummies, each above its own string
   * - gm_ota_err
     - 9827
     - input pair as a cross-coupled quad, load stacks in a checkerboard, dummies at row ends
   * - gm_outmirror
     - 19527
     - M4 and M5 as D M4 M5 M5 M4 D; R1, R2 and R3 as one array of 35 segments with one centre
   * - gm_ota_vbe
     - 21551
     - input pair as a cross-coupled quad with end dummies in one well on its tail; load stacks
       interleaved in one column with the count sink drawn alike; the diode unit on vg2 drawn like
       M4 and M5, and the bias unit like the core's units; vdiv on a track of its own at the edge
   * - gm_divider
     - 21847
     - the two diode stacks in four rows (upper, lower, lower, upper), each stack in its own well;
       the equaliser string's halves interleaved so that its midpoint is the string's centre, with
       dummy columns at both ends
   * - gm_startup
     - 12679
     - the sense unit drawn like the core's mirror units on its ten segments; the sink string with
       end dummies
   * - gm_load
     - 7359
     - eight 27.2 um squares of MIM with one bottom plate
   * - gm_control
     - 4817
     - the hold string with end dummies; vg and vg2 switches beside their own pin lines
   * - gm_ready
     - 4338
     - the headroom comparator's 4:1 pair and 1:4 load as rows of equal units with the single unit
       in the middle and dummies at the ends

Each leaf passes DRC (KLayout deck and Magic), LVS and its own Vref row in its configuration of
kind analog, and gm_top passes DRC, LVS, its LEF check and the rows of signoff/gm_top.toml with
the whole block extracted flat, the wiring between the leaves included, in the CI run that the
README names. Its simulated rows are Vref, the supply current, the 100 Hz rejection and the
start-up; no event row and no 100 kHz row runs on the block as placed (Results). The block's area is over
its goal of 0.15 mm2 (Open items).

.. image:: layout_gm_top.png

.. image:: layout_gm_core.png

.. image:: layout_gm_ota_err.png

.. image:: layout_gm_outmirror.png

.. image:: layout_gm_ota_vbe.png

.. image:: layout_gm_divider.png

.. image:: layout_gm_startup.png

.. image:: layout_gm_load.png

.. image:: layout_gm_control.png

.. image:: layout_gm_ready.png

Resistors
---------

The design holds 141 equal res_xhigh_po_1p41 segments of L = 135 um (about 200 kOhm each at
tt) and two fractional segments. Eighty of the equal segments degenerate the eight mirror units
on vg, twenty-four the three units on vg2, five degenerate the VBE amplifier's output nfet, six
make R1, and thirteen each go into R2 and R3 beside their fractional segments (L = 83.3 um and
36.59 um), which set R2 to 13.617 and R3 to 13.271 segments. A further 179 narrow
res_xhigh_po_0p35 segments (about 0.8 MOhm each) make the divider's equaliser string (60), the
equaliser timer's leak (33), the start-up cell's sink (50), the kick's limit (2), the output
nfet's replica (8) and the hold's string (26).

Open items
----------

Every row of the specification is met in the CI run that the README names, with every leaf
extracted from its layout. Three items of the project's own stand in ``signoff/pending``.

- The supply current with pd high at tt, averaged 0.5 to 1 ms after pd rises, is 1.04 nA
  against its 1 nA. About half of it is the divider's timer copy charging count after pd, a
  tail that the extracted capacitance lengthens. A pd switch on the copy brought it to
  0.49 nA but moved an operating point of the VBE loop's stability bench, and is out again
  (design notes, Layout). The planted fault that leaves out the pd switch on drive is judged
  on this row and cannot be seen while the row misses, though it raises the same current to
  over 100 nA.
- The planted fault that drops the hold from ready's inputs is not caught, because every hold
  empties the equaliser's timer, so the equaliser enable, also an input of ready, rises within
  about a microsecond of the hold and stays high until long after the hold has fallen.
- The block's outline is 0.187 mm2 against a goal of 0.15 mm2 (Drawn cells).

The brown-out comparator and headroom down to a 1.50 V supply are later steps, with a lower
mismatch spread from a larger Q1 and error pair.

A start from a 10 ms supply ramp, recorded outside CI on commit 59b7069, meets its 2 ms
figures at tt, slow and fast (Records of the long runs); it was not run again with every leaf
extracted.
