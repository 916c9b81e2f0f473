gainmatch op: the settled end of a supply-ramp transient
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

* The figures come from the end of the transient, never from a .op: in a few
* mismatch samples newton lands on a false root of the kit's resistor model while
* the transient of the same sample settles normally.
.control
* 1 ms, because a few mismatch samples still move by 0.02 % between 700 and 800 us
* while the divider's equaliser lets go. Steps of up to 10 us once the start is over
* gave the same figures within 1 uV at tt, slow and a mismatch sample in 80 % of the time.
tran 2u 1m 0 10u uic
meas tran vref_end avg v(vref) from=980u to=1m
meas tran vref_late avg v(vref) from=880u to=900u
meas tran isupply avg i(vsupply) from=980u to=1m
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran dv_end avg dv_r1 from=980u to=1m

* headroom margins at the end
let last = length(time) - 1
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
