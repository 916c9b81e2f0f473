gainmatch op: the settled end of a transient from the operating point
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

* The default solver, not KLU as in the event benches: with KLU the .op of mismatch samples
* 252 and 284 at tt overflowed in the kit's resistor model on its way to a sound solution,
* and ngspice's error voids the run.

* flat, so that the transient starts at the operating point; a start from zero
* replaces it with a 10 us ramp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref gm_top
xinput vref 0 supervisor_input

* The figures come from the end of a transient that must hold still, never from a .op
* alone. It starts at the operating point when that is a running core with the equaliser
* let go. In a few mismatch samples newton lands on a false root of the kit's resistor
* model instead, with a string at kilovolts, and a transient from there can stall; those
* start from zero on the supply ramp and run 1 ms, because a few samples still move by
* 0.02 % between 700 and 800 us while the equaliser lets go.
.control
save v(vref) v(supply) v(vdd) i(vsupply) v(xdut.vg) v(xdut.vg2) v(xdut.xloop.vr1) v(xdut.xloop.e2)
+ v(xdut.xloop.ve1) v(xdut.xloop.vr2) v(xdut.xloop.xdiv.enable) v(xdut.xloop.xerr.tail)
+ v(xdut.xloop.xcore.m1a_s) v(xdut.xloop.xvbe.tail) v(xdut.xloop.xvbe.drive)
+ v(xdut.xloop.xvbe.nsrc) v(xdut.xloop.xout.m4source)
op
let vref_start = v(vref)
let dv_start = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let enable_start = v(xdut.xloop.xdiv.enable)
if abs(vref_start - 0.6) lt 0.018 and dv_start gt 0.05 and enable_start lt 0.1
  tran 1u 200u
else
  echo "op: no running core at the operating point (vref $&vref_start V, dv(r1) $&dv_start V, enable $&enable_start V), so from zero"
  let vdd_set = v(supply)
  alter vsupply pwl = [ 0 0 10u $&vdd_set ]
  tran 1u 1m uic
end

let last = length(time) - 1
let stop = time[last]
let end_from = stop - 20u
let late_from = stop - 120u
let late_to = stop - 100u
meas tran vref_end avg v(vref) from=$&end_from to=$&stop
meas tran vref_late avg v(vref) from=$&late_from to=$&late_to
meas tran isupply avg i(vsupply) from=$&end_from to=$&stop
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran dv_end avg dv_r1 from=$&end_from to=$&stop

* headroom margins at the end
let vg_pair_mv = 1e3 * (v(xdut.vg)[last] - v(xdut.xloop.xerr.tail)[last])
let err_tail_mv = 1e3 * v(xdut.xloop.xerr.tail)[last]
let m1_vsd_mv = 1e3 * (v(xdut.xloop.xcore.m1a_s)[last] - v(xdut.xloop.ve1)[last])
let vbe_tail_mv = 1e3 * (v(vdd)[last] - v(xdut.xloop.xvbe.tail)[last])
let vbe_pair_vsd_mv = 1e3 * (v(xdut.xloop.xvbe.tail)[last] - v(xdut.xloop.xvbe.drive)[last])
let vbe_driver_vds_mv = 1e3 * (v(xdut.vg2)[last] - v(xdut.xloop.xvbe.nsrc)[last])
let m4_vsd_mv = 1e3 * (v(xdut.xloop.xout.m4source)[last] - v(xdut.xloop.vr2)[last])

* a running core that has stopped moving
if abs(vref_end - 0.6) lt 0.018 and dv_end gt 0.05 and abs(vref_end - vref_late) lt 2e-4 * vref_end
  let vref_mv = 1e3 * vref_end
  let idd_ua = -1e6 * isupply
  let dv_r1_mv = 1e3 * dv_end
  echo "vref_mv = $&vref_mv"
  echo "idd_ua = $&idd_ua"
  echo "dv_r1_mv = $&dv_r1_mv"
  echo "vg_pair_mv = $&vg_pair_mv"
  echo "err_tail_mv = $&err_tail_mv"
  echo "m1_vsd_mv = $&m1_vsd_mv"
  echo "vbe_tail_mv = $&vbe_tail_mv"
  echo "vbe_pair_vsd_mv = $&vbe_pair_vsd_mv"
  echo "vbe_driver_vds_mv = $&vbe_driver_vds_mv"
  echo "m4_vsd_mv = $&m4_vsd_mv"
else
  echo "op: not settled: vref $&vref_end V, 100 us earlier $&vref_late V, dv(r1) $&dv_end V"
end
.endc
.end
