gainmatch supply_ramp: a start from a 10 ms supply ramp, and the recovery
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10m {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(supply) v(vdd) v(ready)

* the transient alone has a vntol of 0.1 mv, because newton chatters on the inner nodes
* of the vbe amplifier's load stack while it is off, a millivolt above ground with one
* device at zero vds, and stalled the run at fast from 0.12 to 0.5 v of supply
option vntol=1e-4
tran 1u 12m uic
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_end avg v(vref) from=11.9m to=12m
meas tran dv_end avg dv_r1 from=11.9m to=12m
meas tran vdiv_error_2ms find vdiv_error at=12m

* the .op is the final value, and the end of the run must be near it
if op1.running and abs(vref_end - op1.vref_op) lt 1e-2 * op1.vref_op and dv_end gt 0.05
  let vref_op_mv = 1e3 * op1.vref_op
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = 10000"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) 0*v(vdd)
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "supply_ramp: not running at the end: vref $&vref_end V, operating point $&op1.vref_op V, dv(r1) $&dv_end V"
end
.endc
.end
