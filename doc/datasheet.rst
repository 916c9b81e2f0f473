gainmatch-reference datasheet
=============================

gainmatch-reference is an untrimmed 0.6 V current-mode bandgap reference on SKY130 for an
always-on supervisor. A Banba core with an emitter ratio of 24 and a mirror ratio of 3 makes a
PTAT current of about 96 nA. A second amplifier forces half of VEB1, from two lvt pfet diodes in
series, onto R2, and both currents sum into R3. Every pfet mirror is a degenerated unit with
0.2 V across its res_xhigh_po segments, which divides its threshold mismatch by about seven.

The PTAT core (gm_core), the error amplifier (gm_ota_err) and the output mirror with R1, R2 and
R3 (gm_outmirror) are drawn. Every figure in the results below comes from one run of
``signoff run signoff/gainmatch.toml`` by CI's script in a clean clone of commit fec42d4, with
those three cells extracted from their layouts (capacitance only) and the VBE amplifier, the
divider, the start-up cell and the load as schematics. signoff labels such a mixed run "on the
schematic". The records of the long runs (crossings, 300 mismatch samples, the 10 ms ramp) are
a separate document.

Operating conditions
--------------------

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

sf_cold is the crossing with the lowest supply rejection, held as a fourth corner. Rows that
name both temperature ends run at 0 C and 70 C at each corner. Benches feed vdd from a 10 us ramp through 100 Ohm and load vref with 2 pF of MIM and the
gates of an nfet comparator pair (W = 4 um, L = 1 um).

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - sf_cold
     - bench
   * - Vref (mV)
     - 594 to 606 at tt, 582 to 618 elsewhere
     - 599.97
     - 600.05
     - 598.08
     - 599.02
     - op
   * - sigma/mean of Vref, 30 samples
     - at most 0.6 %
     - 0.295 %
     - not run
     - not run
     - not run
     - op
   * - box temperature coefficient, 0 to 70 C (ppm/C)
     - 50 at tt, 100 elsewhere
     - 37.9
     - 36.0
     - 38.6
     - 28.8
     - tc
   * - supply current (uA)
     - 1.5 at tt
     - 1.246
     - not judged
     - not judged
     - not judged
     - op
   * - rejection at 100 Hz (dB)
     - at least 40, and 46 by a row of the project's own
     - 66.4
     - 57.8
     - 70.2
     - 57.5
     - psrr
   * - rejection at 100 kHz (dB)
     - 20, stretch
     - 27.0
     - 27.5
     - 26.1
     - 26.8
     - psrr
   * - start-up to 1 % at 0 C and 70 C (us)
     - at most 500
     - 240, 180
     - 315, 235
     - 180, 135
     - 247, 186
     - startup
   * - error loop phase margin at 0 C and 70 C (deg)
     - at least 50
     - 61.3, 61.4
     - 61.8, 62.0
     - 60.7, 60.8
     - 61.4, 61.5
     - stb_core
   * - VBE loop phase margin at 0 C and 70 C (deg)
     - at least 50
     - 67.7, 65.1
     - 70.1, 67.8
     - 64.5, 61.7
     - 68.1, 66.0
     - stb_vbe
   * - output noise at 1 kHz (uV/rtHz)
     - at most 3
     - 1.15
     - not run
     - not run
     - not run
     - noise
   * - model against transistors
     - at most 3 mV
     - not built
     - not built
     - not built
     - not built
     - model

The noise figure restores the thermal noise of every res_xhigh_po body, which the kit's model
leaves silent. The 300-sample mismatch run gives 0.349 % (95 % interval 0.323 to 0.379 %).

Rows of the project's own, same run:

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
   * - abs(vdiv - ve1/2) 500 us after start, 0 C and 70 C (mV)
     - at most 1
     - 0.51, 0.10
     - 0.42, 0.15
     - 0.10, 0.00
     - 0.05, 0.57
   * - recovery to 1 % after dips to 1.0, 0.5 and 0 V (us)
     - at most 500
     - 58, 59, 50
     - 59, 88, 70
     - 29, 36, 40
     - 44, 77, 63
   * - Vref error 2 ms after those dips (%)
     - at most 0.1
     - 0.0002, 0.0000, 0.0000
     - 0.027, 0.044, 0.039
     - 0.0000, 0.0000, 0.0000
     - 0.020, 0.054, 0.020
   * - abs(vdiv - ve1/2) 2 ms after those dips (mV)
     - at most 1
     - 0.001, 0.000, 0.000
     - 0.17, 0.27, 0.24
     - 0.000, 0.000, 0.000
     - 0.12, 0.33, 0.12

The temperature coefficient is simulated without the resistors' own coefficient, which the
kit's model omits in ngspice. Vref falls by about 1.6 mV from 0 to 70 C at tt, on the side that
the missing coefficient would correct. A figure for silicon needs the model, which is not built
yet.

.. image:: vref_temperature.png

.. image:: startup.png

Headroom at the operating point
-------------------------------

Each margin is a row of the project's own, same run.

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
     - 1019
     - 1477
     - 1020

Integration
-----------

The block needs only vdd and vss, and drives vref into the 2 pF load that it contains and a
comparator pair's gates. It must not be loaded by a DC current. From a 10 us supply ramp, Vref
is within 1 % after at most 315 us, and it overshoots to about 670 mV for some tens of
microseconds while the VBE loop comes up (see the start-up plot), so a supervisor should ignore
its comparator for 500 us after power-up. After a dip of the supply the start-up cell and the
divider's equaliser run again, and Vref is back within 1 % in under 90 us. A start from a 10 ms
supply ramp at slow and 0 C leaves Vref 0.18 % high 2 ms after the ramp, draining over
milliseconds (see the records of the long runs).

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
analog, in the same CI run.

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

Not run yet
-----------

The model of Vref, and with it the silicon temperature coefficient and the model's agreement
with the transistors.
