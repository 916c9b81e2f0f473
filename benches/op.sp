gainmatch op: operating point against a supply-ramp transient
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 vref gm_top
xinput vref 0 supervisor_input

.control
tran 0.5u 600u
meas tran vref_tran avg v(vref) from=550u to=600u
meas tran isupply avg i(vsupply) from=550u to=600u

op
let vref_dc = v(vref)
let dv_r1 = v(xdut.xloop.xcore.vr1) - v(xdut.xloop.xcore.e2)

* judge only a running circuit whose dc point is the one the ramp reaches
let running = abs(vref_dc - 0.6) < 0.018 & dv_r1 > 0.05 & abs(vref_dc - vref_tran) < 1e-3 * vref_dc
if running
  let vref_mv = 1e3 * vref_dc
  let idd_ua = -1e6 * isupply
  let dv_r1_mv = 1e3 * dv_r1
  echo "vref_mv = $&vref_mv"
  echo "idd_ua = $&idd_ua"
  echo "dv_r1_mv = $&dv_r1_mv"
else
  echo "op: not running: vref dc $&vref_dc V, transient end $&vref_tran V, dv(r1) $&dv_r1 V"
end
.endc
.end
