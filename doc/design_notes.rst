Design notes
============

Each entry is a failure met while the first whole circuit was built, with its cause and
the fix that went in.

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
and the compensation capacitor on vg2 is 5 pF.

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
