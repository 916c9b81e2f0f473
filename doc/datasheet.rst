gainmatch-reference datasheet
=============================

gainmatch-reference is an untrimmed 0.6 V current-mode bandgap reference on SKY130 (sky130A)
for the always-on supervisor and sleep-mode rail of a power-management chip. It draws about
1.28 uA from a 1.62 to 1.98 V supply, works from 0 to 70 C and holds its mismatch spread to
about 0.36 % (sigma/mean) without trim.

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

Operating conditions
--------------------

The supply is 1.62 to 1.98 V and the temperature 0 to 70 C. The output carries its own 2 pF
of MIM, placed in gm_top, and drives the gates of the supervisor's comparator pair. Every bench
feeds vdd from a 10 us ramp through 100 Ohm and loads vref with an nfet pair (W = 4 um,
L = 1 um). pd is driven through 1 kOhm with 10 ns edges, or from a kit inverter on the block's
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
on commit 582b64f, with gm_core, gm_ota_err and gm_outmirror extracted from their layouts
(capacitance only) and the VBE amplifier, the divider, the start-up cell, the control cell and
the load as schematics (marked E). signoff calls such a mixed run "on the schematic". Model
figures (marked M) come from the model benches of the same run, or from ``make model`` on commit
50d3988 where marked M50, and figures marked R from the records of the long runs, which name
their commits. The tc, model and psrr benches read the operating point, and the event benches
meet their event 100 us into a transient from it (design notes, Sign-off time).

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
     - 599.98
     - 599.94
     - 598.36
     - 598.72
     - E, op
   * - sigma/mean of Vref
     - at most 0.6 %, stretch 0.4 %
     - 0.374 % (30 samples), 0.372 % (300 samples), 0.366 % (model)
     - not run
     - not run
     - not run
     - E, op; R; M50
   * - box temperature coefficient, 0 to 70 C (ppm/C)
     - 50 at tt, 100 elsewhere
     - 29.1
     - 30.7
     - 28.9
     - 24.3
     - E, tc
   * - the same, with the resistors' coefficient (ppm/C)
     - 30 at tt (own row), 100 elsewhere (own row)
     - 28.5
     - 26.9
     - 28.1
     - 32.8
     - M, model_tc
   * - supply current (uA)
     - 1.5 at tt
     - 1.282
     - not judged
     - not judged
     - not judged
     - E, op
   * - rejection at 100 Hz (dB)
     - at least 40
     - 65.8
     - 57.5
     - 69.6
     - 57.4
     - E, psrr
   * - rejection at 100 kHz (dB)
     - stretch, at least 20
     - 27.1
     - 27.5
     - 26.1
     - 26.9
     - E, psrr
   * - start-up to 1 %, 0 C and 70 C (us)
     - at most 500
     - 329, 243
     - 432, 319
     - 243, 180
     - 336, 251
     - E, startup
   * - error loop phase margin, 0 C and 70 C (deg)
     - at least 50
     - 61.3, 61.4
     - 61.8, 62.0
     - 60.7, 60.8
     - 61.4, 61.5
     - E, stb_core
   * - VBE loop phase margin, 0 C and 70 C (deg)
     - at least 50
     - 74.1, 71.8
     - 76.1, 74.3
     - 71.3, 68.8
     - 74.6, 72.9
     - E, stb_vbe
   * - output noise at 1 kHz (uV/rtHz)
     - at most 3
     - 1.16 (1.10 model)
     - not run
     - not run
     - not run
     - E, noise; M50
   * - model against transistors, 0 C and 70 C (mV)
     - at most 3
     - 0.004, 0.003
     - 0.005, 0.003
     - 0.001, 0.003
     - 0.002, 0.002
     - E and M, model

The noise figure restores the thermal noise of every res_xhigh_po body, which the kit's model
leaves silent in ngspice (0.97 uV/rtHz without it). The 30 mismatch samples are a new draw of
the kit's per-instance mismatch, because the cells added for power-down shift the draws of
every later instance; the 300-sample figure is from commit 52fe798 (R). The other crossings of
the ranges were run once outside CI on commit 52fe798 (Records of the long runs, crossings).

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
     - 63.7, 63.2
   * - rejection at 100 Hz (dB)
     - at least 46
     - 65.8
     - 57.5
     - 69.6
     - 57.4
   * - abs(vdiv - ve1/2) 500 us after start, 0 C and 70 C (mV)
     - at most 1
     - 0.33, 0.10
     - 0.41, 0.12
     - 0.10, 0.00
     - 0.08, 0.29
   * - recovery to 1 % after dips to 1.0, 0.5 and 0 V (us)
     - at most 500
     - 84, 153, 159
     - 96, 197, 211
     - 5, 106, 110
     - 150, 172, 183
   * - Vref error 2 ms after those dips (%)
     - at most 0.1
     - 0.0001, 0.0001, 0.0001
     - 0.020, 0.017, 0.017
     - 0.0001, 0.0001, 0.0001
     - 0.002, 0.003, 0.007
   * - abs(vdiv - ve1/2) 2 ms after those dips (mV)
     - at most 1
     - 0.000, 0.000, 0.000
     - 0.12, 0.10, 0.10
     - 0.000, 0.000, 0.000
     - 0.01, 0.02, 0.04

The dip rows recover more slowly than before power-down was added (at most 87 us on commit
50d3988), because a collapsed core now restarts through a kick held under a microamp and a
hold of about 25 us on the VBE amplifier (design notes).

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
     - 900
     - 690
     - 1130
     - 692
   * - VBE amplifier tail VSD
     - 100
     - 580
     - 321
     - 881
     - 287
   * - VBE pair VSD on its drive side
     - 100
     - 539
     - 571
     - 486
     - 643
   * - VBE output nfet VDS
     - 100
     - 533
     - 262
     - 853
     - 228
   * - M4 VSD
     - 200
     - 1238
     - 1021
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
point, the current is averaged 0.5 to 1 ms later, and pd falls after 1 ms.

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
     - 0.67, 0.84 (0.72 at 27 C)
     - 0.60, 0.76
     - 0.83, 1.03
     - 0.60, 0.77
   * - wake-up to 1 % after pd falls, 0 C and 70 C (us)
     - at most 500
     - 310, 229
     - 408, 303
     - 227, 168
     - 316, 237
   * - peak Vref after pd falls, 0 C and 70 C (%)
     - at most +10
     - 3.1, 3.3
     - 2.2, 2.5
     - 4.0, 4.1
     - 3.1, 3.6
   * - Vref error 2 ms after pd falls, 0 C and 70 C (%)
     - at most 0.1
     - not judged
     - 0.018, 0.000
     - not judged
     - 0.007, 0.020
   * - recovery after a 5 us pd pulse, after pd is released half way up a 100 us ramp, and after a 100 us pd pulse in a sag to 1.2 V (us)
     - at most 500
     - 297, 256, 99
     - 435, 399, 244
     - 185, 141, 32
     - 339, 304, 157
   * - peak Vref after the same three events (%)
     - at most +10
     - 2.6, 6.4, 2.9
     - 1.9, 5.2, 2.0
     - 3.1, 7.1, 5.3
     - 2.6, 6.3, 2.9

Supply events, same run (E). Each sag starts 100 us into a transient from the operating
point, with 10 us edges, and the paused ramp goes to 1.3 V in 10 us, holds 700 us and goes on
to vdd in 10 us. Peaks are above the operating point, and the 2 ms rows are judged at slow and
sf_cold, where the divider's lvt diodes carry the least current and drain slowest.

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
     - 1.23
     - 1.28
     - low, both loops regulate
     - 1.22
   * - peak Vref after sags to 1.2 V and 1.4 V (%)
     - at most +3
     - 0.38, 3.06
     - 0.81, 3.20
     - 4.68, 4.27
     - 1.90, 1.43
   * - peak Vref after the paused ramp (%)
     - at most +3
     - 6.50
     - 0.21
     - 4.87
     - 1.46
   * - back within 1 % after sags to 1.2 V and 1.4 V (us)
     - at most 500
     - 50, 15
     - 54, 27
     - 24, 13
     - 87, 11
   * - back within 1 % after the paused ramp (us)
     - at most 500
     - 22
     - 43
     - 12
     - 141
   * - Vref error 2 ms after sags to 1.2 V and 1.4 V, and after the paused ramp (%)
     - at most 0.1
     - not judged
     - 0.020, 0.005, 0.021
     - not judged
     - 0.004, 0.000, 0.001
   * - abs(vdiv - ve1/2) 2 ms after the same (mV)
     - at most 1
     - not judged
     - 0.12, 0.03, 0.13
     - not judged
     - 0.02, 0.00, 0.01
   * - limit detector 400 to 800 us after a 10 us ramp to 1.62 V (uV)
     - at most 0.1 V
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - peak Vref during a start from a 10 us ramp, 0 C and 70 C (%)
     - at most +10
     - 6.4, 6.1
     - 5.2, 5.2
     - 7.5, 7.1
     - 6.3, 6.5

The equaliser lets go after every start: its enable reads under 1 uV 800 us after a ramp to
1.62 V at every corner. Where both loops regulate through the event (sags to 1.4 V, the sag to
1.2 V at fast, the paused ramp at tt and fast), the peak is the 10 us supply step itself. It
reaches vref through vg2, which lags the supply by tens of millivolts, and through the drain
junctions of M3 and M5 to their wells on vdd, against the 2 pF on vref. Those cases miss +3 %
and stand in the open items.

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
largest is 5.4 uV (slow, 0 C), and dV agrees within 2 uV everywhere.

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
     - 599.33
     - 599.33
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
simulated. The model reads tc1 = -1.47e-3 - 5e-7 Rsheet and tc2 = 2.7e-6 (tnom 25 C) from the
kit's card at each resistor corner, scales R1, R2 and R3 by it and solves again. The ratios
cancel it, but I1 grows faster than PTAT at 70 C, VEB1 rises with it, and the falling simulated
curve turns into an arch (see the plot of Vref over temperature).

.. list-table::
   :header-rows: 1

   * - corner
     - as simulated, model (mV)
     - box (ppm/C)
     - with the resistor coefficient, model (mV)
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
against 29.09 ppm/C at tt). The CTAT weight is centred between the simulated and the predicted
silicon box at tt, and both are at most 30 ppm/C there.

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

Noise at 1 kHz, term by term at tt (M), against 1.153 uV/rtHz from the noise bench (E). The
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

The curves were drawn by ``make plots`` from the CI run on commit 59b7069 and the records named
beside them, and were not redrawn from the run above. Their transistor points of Vref over
temperature were then read 1.2 ms after a start, 66 uV under the settled value at tt and 0 C
(design notes, Sign-off time).

Vref over temperature at each corner: the transistors (E) and the model, as simulated and with
the resistors' coefficient (M).

.. image:: vref_temperature.png

The 300-sample run at tt on commit 52fe798 (R) and the model's sigma (M).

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
tied to vss where the block is always on. vref is the top of R3, fed by two current mirrors, so
its source resistance is about 2.6 MOhm at DC. It must not carry a DC load: each nanoampere
drawn lowers Vref by about 2.6 mV. A MOS gate is the intended load, and the junction of any
switch on vref adds its leakage.

Capacitance on vref sits outside both loops, so it does not bear on their stability. It
forms a pole with R3 (30 kHz with the 2 pF inside the block), which filters the output noise
and slows the output's settling after a disturbance. More capacitance at the comparator is
allowed, at the price of a slower start: Vref's last settling scales with R3 times the load.
This follows from the topology; no bench has run with more than the 2 pF.

From a supply ramp of 10 us, Vref is within 1 % in at most 432 us (slow, 0 C), and it
overshoots by at most 7.5 % while the VBE loop comes up. After pd falls it is within 1 % in at
most 435 us, with at most 7.1 % of overshoot. A supervisor should ignore its comparator for
500 us after power-up and after every wake-up. After a dip or a sag of the supply the start-up
cell, the hold and the divider's equaliser run again as needed: Vref is back within 1 % in at
most 211 us and within 0.021 % 2 ms later. A step of the supply that both loops ride out
reaches vref directly, by up to 6.5 % for 0.5 V in 10 us at tt, for some tens of microseconds
(Open items).

The block should sit beside the supervisor's comparator, with vref as a short route over
ground and away from switching nets. Because of the 2.6 MOhm source, 1 fF of coupling from a
1.8 V edge moves vref by about 0.9 mV, which decays with R3 and the load (about 5 us with
2 pF). The comparator's input pair should be of a size whose gate leakage stays in the
picoamperes at 70 C, and its kickback should be small against the 2 pF.

Drawn cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - matching
   * - gm_core
     - 24769
     - Q1 at the centre of a 5 x 5 pnp array; M1 (three units), M2 and M3 interdigitated with end
       dummies, each above its own string
   * - gm_ota_err
     - 9473
     - input pair as a cross-coupled quad, load stacks in a checkerboard, dummies at row ends
   * - gm_outmirror
     - 19465
     - M4 and M5 as D M4 M5 M5 M4 D; R1, R2 and R3 as one array of 35 segments with one centre

Each passes DRC (KLayout deck and Magic), LVS and its own Vref row in its configuration of kind
analog, in the CI run that the README names.

.. image:: layout_gm_core.png

.. image:: layout_gm_ota_err.png

.. image:: layout_gm_outmirror.png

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

Two rows of the project's own are missed and stand in ``signoff/pending``. Vref peaks 4.68 %
above its operating point after a 400 us sag to 1.2 V at fast and 3.06 to 4.27 % after a sag to
1.4 V at tt, slow and fast, and 6.50 % at tt and 4.87 % at fast after the ramp paused at
1.3 V steps on to vdd (at most 3 %), in the CI run on commit 582b64f. Neither loop reaches its
limit in these cases, and the peak is the supply step itself. Three capacitors from the mirror
gates to vdd were tried (design notes), and none met the row.

A start from a 10 ms supply ramp, recorded outside CI on commit 59b7069, now meets its
2 ms figures at tt, slow and fast (Records of the long runs).
