gainmatch-reference datasheet
=============================

gainmatch-reference is an untrimmed 0.6 V current-mode bandgap reference on SKY130 (sky130A)
for the always-on supervisor and sleep-mode rail of a power-management chip. It draws about
1.25 uA from a 1.62 to 1.98 V supply, works from 0 to 70 C and holds its mismatch spread to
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
  gm_load: 2 pF MIM on vref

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
   * - vref
     - output
     - 600 mV from R3 (about 2.6 MOhm at tt), for MOS gates only

Operating conditions
--------------------

The supply is 1.62 to 1.98 V and the temperature 0 to 70 C. The output carries its own 2 pF
of MIM and drives the gates of the supervisor's comparator pair. Every bench feeds vdd from a
10 us ramp through 100 Ohm and loads vref with that MIM and an nfet pair (W = 4 um, L = 1 um).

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

Every transistor figure below comes from one run of ``signoff run signoff/gainmatch.toml`` on
commit 50d3988, with gm_core, gm_ota_err and gm_outmirror extracted from their layouts
(capacitance only) and the VBE amplifier, the divider, the start-up cell and the load as
schematics (marked E). signoff calls such a mixed run "on the schematic". Model figures (marked
M) come from ``make model`` on the same commit, and figures marked R from the records of the
long runs, which name their commits.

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
     - 600.02
     - 600.28
     - 598.08
     - 599.17
     - E, op
   * - sigma/mean of Vref
     - at most 0.6 %, stretch 0.4 %
     - 0.290 % (30 samples), 0.372 % (300 samples), 0.366 % (model)
     - not run
     - not run
     - not run
     - E, op; R; M
   * - box temperature coefficient, 0 to 70 C (ppm/C)
     - 50 at tt, 100 elsewhere
     - 38.3
     - 38.7
     - 38.6
     - 30.7
     - E, tc
   * - the same, with the resistors' coefficient (ppm/C)
     - none
     - 19.1
     - 17.7
     - 18.9
     - 22.6
     - M
   * - supply current (uA)
     - 1.5 at tt
     - 1.246
     - not judged
     - not judged
     - not judged
     - E, op
   * - rejection at 100 Hz (dB)
     - at least 40
     - 66.4
     - 57.8
     - 70.2
     - 57.5
     - E, psrr
   * - rejection at 100 kHz (dB)
     - stretch, at least 20
     - 27.0
     - 27.5
     - 26.1
     - 26.8
     - E, psrr
   * - start-up to 1 %, 0 C and 70 C (us)
     - at most 500
     - 240, 180
     - 315, 235
     - 180, 135
     - 247, 186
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
     - 67.7, 65.1
     - 70.1, 67.8
     - 64.5, 61.7
     - 68.1, 66.0
     - E, stb_vbe
   * - output noise at 1 kHz (uV/rtHz)
     - at most 3
     - 1.15 (1.10 model)
     - not run
     - not run
     - not run
     - E, noise; M
   * - model against transistors, 0 C and 70 C (mV)
     - at most 3
     - 0.02, 0.00
     - 0.11, 0.00
     - 0.00, 0.01
     - 0.10, 0.26
     - E and M, model

The noise figure restores the thermal noise of every res_xhigh_po body, which the kit's model
leaves silent in ngspice (0.96 uV/rtHz without it). The other crossings of the ranges were
run once outside CI (Records of the long runs, crossings).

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
     - 63.2, 62.5
     - 63.8, 62.9
     - 63.7, 63.2
   * - rejection at 100 Hz (dB)
     - at least 46
     - 66.4
     - 57.8
     - 70.2
     - 57.5
   * - abs(vdiv - ve1/2) 500 us after start, 0 C and 70 C (mV)
     - at most 1
     - 0.23, 0.05
     - 0.15, 0.01
     - 0.05, 0.00
     - 0.11, 0.59
   * - recovery to 1 % after dips to 1.0, 0.5 and 0 V (us)
     - at most 500
     - 58, 57, 50
     - 60, 87, 67
     - 29, 35, 52
     - 45, 76, 61
   * - Vref error 2 ms after those dips (%)
     - at most 0.1
     - 0.0002, 0.0000, 0.0000
     - 0.046, 0.019, 0.016
     - 0.0000, 0.0000, 0.0000
     - 0.041, 0.018, 0.004
   * - abs(vdiv - ve1/2) 2 ms after those dips (mV)
     - at most 1
     - 0.001, 0.000, 0.000
     - 0.28, 0.12, 0.10
     - 0.000, 0.000, 0.000
     - 0.25, 0.11, 0.03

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
     - 320
     - 881
     - 287
   * - VBE pair VSD on its drive side
     - 100
     - 537
     - 569
     - 485
     - 641
   * - VBE output nfet VDS
     - 100
     - 529
     - 257
     - 849
     - 223
   * - M4 VSD
     - 200
     - 1236
     - 1018
     - 1477
     - 1020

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

At every corner and both temperature ends the model bench also runs the whole reference and
prints the difference after 1.6 ms of its start. The largest is 0.26 mV (sf_cold, 70 C), where
the divider's last fraction of a millivolt is still draining. dV agrees within 2 uV and VEB1
within 1.5 uV everywhere.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - model (mV)
     - transistors (mV)
     - model dV (mV)
     - transistors' dV (mV)
   * - tt, 0 C
     - 600.06
     - 600.04
     - 104.826
     - 104.825
   * - tt, 70 C
     - 598.51
     - 598.52
     - 131.562
     - 131.560
   * - slow, 0 C
     - 600.43
     - 600.32
     - 104.909
     - 104.908
   * - slow, 70 C
     - 598.77
     - 598.78
     - 131.613
     - 131.612
   * - fast, 0 C
     - 599.60
     - 599.60
     - 104.721
     - 104.720
   * - fast, 70 C
     - 598.07
     - 598.08
     - 131.458
     - 131.457
   * - sf_cold, 0 C
     - 599.07
     - 599.16
     - 104.756
     - 104.755
   * - sf_cold, 70 C
     - 597.82
     - 598.08
     - 131.542
     - 131.540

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

The model samples every 5 C, the tc bench every 10 C, so the model's boxes come out about
1 ppm/C wider than the transistors'. The CTAT weight was set on the simulated figure and has
not been centred between the two. Both lie within 50 ppm/C at tt. A PTAT share about 0.9 %
larger would tilt both curves alike and bring both boxes near 27 ppm/C (arithmetic on the
model's curves above, not simulated).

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

Integration
-----------

The block needs vdd and vss only and has no enable. vref is the top of R3, fed by two current
mirrors, so its source resistance is about 2.6 MOhm at DC. It must not carry a DC load: each
nanoampere drawn lowers Vref by about 2.6 mV. A MOS gate is the intended load, and the
junction of any switch on vref adds its leakage.

Capacitance on vref sits outside both loops, so it does not bear on their stability. It
forms a pole with R3 (30 kHz with the 2 pF inside the block), which filters the output noise
and slows the output's settling after a disturbance. More capacitance at the comparator is
allowed, at the price of a slower start: Vref's last settling scales with R3 times the load.
This follows from the topology; no bench has run with more than the 2 pF.

From a supply ramp of 10 us, Vref is within 1 % in at most 315 us (slow, 0 C), and it
overshoots to about 670 mV for some tens of microseconds while the VBE loop comes up. A
supervisor should ignore its comparator for 500 us after power-up. After a dip of the supply
the start-up cell and the divider's equaliser run again: Vref is back within 1 % in under
90 us and within 0.05 % 2 ms later, for dips to 1.0, 0.5 and 0 V. A start from a slow (10 ms)
supply ramp at slow and 0 C leaves Vref 0.16 % high 2 ms after the ramp, draining over
milliseconds (Open items).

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
tt) and two trim segments. Eighty of the equal segments degenerate the eight mirror units on
vg, twenty-four the three units on vg2, five degenerate the VBE amplifier's output nfet, six
make R1, and thirteen each go into R2 and R3 beside their trim segments (L = 66 um and 27 um).
A further 143 narrow res_xhigh_po_0p35 segments (about 0.9 MOhm each) make the divider's
equaliser string (60), the equaliser timer's leak (33) and the start-up cell's sink (50).

Open items
----------

One case of the project's own is missed and stands in ``signoff/pending``. A start from a
10 ms supply ramp at slow and 0 C leaves Vref 0.157 % high (at most 0.1 %) 2 ms after the
ramp, with vdiv 0.96 mV off ve1/2 (at most 1), because the VBE amplifier winds up at its limit
and overshoots after the equaliser lets go (R, commit 52fe798). Three timers for the
equaliser were tried (design notes). At fast the run on commit fec42d4 did not finish in 30
minutes.
