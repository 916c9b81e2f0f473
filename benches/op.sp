gainmatch op: operating point against a supply-ramp transient
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 vref gm_top
xinput vref 0 supervisor_input


.control
op
let vref_dc = v(vref)
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.xcore.e2)

* headroom margins
let vg_pair_mv = 1e3 * (v(xdut.vg) - v(xdut.xloop.xerr.tail))
let err_tail_mv = 1e3 * v(xdut.xloop.xerr.tail)
let m1_vsd_mv = 1e3 * (v(xdut.xloop.xcore.m1a_s) - v(xdut.xloop.ve1))
let vbe_tail_mv = 1e3 * (v(vdd) - v(xdut.xloop.xvbe.tail))
let vbe_ceiling_mv = 1e3 * (v(xdut.xloop.xvbe.tail) - 0.1 - v(xdut.vg2))
let m4_vsd_mv = 1e3 * (v(xdut.xloop.xout.m4source) - v(xdut.xloop.vr2))

* the transient runs after the op, whose newton iteration otherwise starts from
* the transient's last state and can land on a false root
tran 0.5u 600u uic
meas tran vref_tran avg v(vref) from=550u to=600u
meas tran isupply avg i(vsupply) from=550u to=600u
setplot op1

* judge only a running circuit whose dc point is the one the ramp reaches
let running = abs(vref_dc - 0.6) lt 0.018 and dv_r1 gt 0.05 and abs(vref_dc - tran1.vref_tran) lt 1e-3 * vref_dc
if running
  let vref_mv = 1e3 * vref_dc
  let idd_ua = -1e6 * tran1.isupply
  let dv_r1_mv = 1e3 * dv_r1
  echo "vref_mv = $&vref_mv"
  echo "idd_ua = $&idd_ua"
  echo "dv_r1_mv = $&dv_r1_mv"
  echo "vg_pair_mv = $&vg_pair_mv"
  echo "err_tail_mv = $&err_tail_mv"
  echo "m1_vsd_mv = $&m1_vsd_mv"
  echo "vbe_tail_mv = $&vbe_tail_mv"
  echo "vbe_ceiling_mv = $&vbe_ceiling_mv"
  echo "m4_vsd_mv = $&m4_vsd_mv"
else
  echo "op: not running: vref dc $&vref_dc V, transient end $&tran1.vref_tran V, dv(r1) $&dv_r1 V"
end
.endc
.end
