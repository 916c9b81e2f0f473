gainmatch supply_sag: a 400 us sag of the supply that leaves the core running
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
.param sag=1.2 sag_start=700u sag_end=1120u

* 10 us edges, 400 us at the sag level; the supply is back at 1120 us
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} {sag_start} {vdd} {sag_start + 10u} {sag} {sag_end - 10u} {sag} {sag_end} {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref gm_top
xinput vref 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(xdut.xloop.limit)
* 2 us output steps, since the step control still follows every edge: on a 5 us pd
* pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us
tran 2u 3.12m uic
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_before avg v(vref) from=650u to=700u
meas tran dv_before avg dv_r1 from=650u to=700u
meas tran vdiv_error_2ms find vdiv_error at=3.12m
meas tran limit_sag max v(xdut.xloop.limit) from=700u to=1120u

* measured against the .op, which the start before the sag must have reached
if op1.running and abs(vref_before - op1.vref_op) lt 2e-3 * op1.vref_op and dv_before gt 0.05
  let vref_op_mv = 1e3 * op1.vref_op
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = 1120"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  echo "limit_sag_v = $&limit_sag"
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "supply_sag: not running before the sag: vref $&vref_before V, operating point $&op1.vref_op V, dv(r1) $&dv_before V"
end
.endc
.end
