gainmatch-reference datasheet
=============================

gainmatch-reference is an untrimmed 0.6 V current-mode bandgap reference on SKY130 for an
always-on supervisor. A Banba core with an emitter ratio of 24 and a mirror ratio of 3 makes a
PTAT current of about 96 nA. A second amplifier forces half of VEB1, from two lvt pfet diodes in
series, onto R2, and both currents sum into R3. Every pfet mirror is a degenerated unit with
0.2 V across ten res_xhigh_po segments, which divides its threshold mismatch by about seven.

Every figure here comes from the schematic, with estimated wire loads, from one run of
``signoff run signoff/gainmatch.toml`` on the commit that carries this page. No cell is drawn
yet, so no figure comes from an extracted layout.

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

Benches feed vdd from a 10 us ramp through 100 Ohm and load vref with 2 pF of MIM and the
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
     - bench
   * - Vref (mV)
     - 594 to 606 at tt, 582 to 618 elsewhere
     - 599.81
     - 599.29
     - 598.81
     - op
   * - sigma/mean of Vref, 30 samples
     - at most 0.6 %
     - 0.373 %
     - not run
     - not run
     - op
   * - box temperature coefficient, 0 to 70 C (ppm/C)
     - 50 at tt, 100 elsewhere
     - 28.4
     - 30.6
     - 28.4
     - tc
   * - supply current (uA)
     - 1.5 at tt
     - 1.084
     - 0.908
     - 1.383
     - op
   * - rejection at 100 Hz (dB)
     - at least 40
     - 49.0
     - 42.9
     - 48.3
     - psrr
   * - rejection at 100 kHz (dB)
     - 20, stretch
     - 29.4
     - 28.7
     - 29.7
     - psrr
   * - start-up to 1 % at 0 C and 70 C (us)
     - at most 500
     - 198, 208
     - 334, 340
     - 130, 139
     - startup
   * - error loop phase margin at 0 C and 70 C (deg)
     - at least 50
     - 63.6, 63.3
     - 64.0, 63.8
     - 63.1, 62.8
     - stb_core
   * - VBE loop phase margin at 0 C and 70 C (deg)
     - at least 50
     - 73.7, 73.8
     - 75.6, 76.0
     - 71.0, 70.9
     - stb_vbe
   * - output noise at 1 kHz (uV/rtHz)
     - at most 3
     - 1.18
     - not run
     - not run
     - noise

The noise figure restores the thermal noise of every res_xhigh_po body, which the
kit's model leaves silent. Without it the bench reads 0.99 uV/rtHz.

The temperature coefficient is simulated without the resistors' own coefficient, which the
kit's model omits in ngspice. The CTAT weight leaves Vref falling by about 0.02 mV/K at the
hot end, on the side that the missing coefficient would correct. A figure for silicon needs
the model, which is not built yet.

.. image:: vref_temperature.png

.. image:: startup.png

Headroom at the operating point
-------------------------------

.. list-table::
   :header-rows: 1

   * - margin (mV)
     - needed
     - tt
     - slow
     - fast
   * - vg above the error pair's source
     - 150
     - 496
     - 267
     - 755
   * - error amplifier tail VDS
     - 100
     - 200
     - 212
     - 171
   * - M1 VSD
     - 200
     - 900
     - 690
     - 1130
   * - VBE amplifier tail VSD
     - 100
     - 416
     - 170
     - 698
   * - VBE output ceiling above vg2
     - 100
     - 628
     - 956
     - 221
   * - M4 VSD
     - 200
     - 1236
     - 1020
     - 1476

Resistors
---------

The design holds 188 equal res_xhigh_po_1p41 segments of L = 135 um (about 200 kOhm each at tt)
and two trim segments. Eighty of the equal segments degenerate the eight mirror units on vg,
sixteen the two units on vg2, six make R1, thirteen each go into R2 and R3 beside their trim
segments (L = 66 um and 27 um), and sixty make the divider's start-up equaliser.

Not run yet
-----------

The cross corners (fast transistors at 1.62 V and 70 C, slow transistors with low resistance at
1.62 V and 0 C), the 300-sample mismatch run, the model, and every figure of a drawn and
extracted cell.
