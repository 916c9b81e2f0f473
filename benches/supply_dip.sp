gainmatch supply_dip: a 50 us supply dip after a settled start, and the recovery
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
.param dip=0.5 ramp_end=10u dip_start=700u dip_end=770u

* 10 us edges, 50 us at the dip level; the supply returns at 770 us
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_end} {vdd} {dip_start} {vdd} {dip_start + 10u} {dip} {dip_end - 10u} {dip} {dip_end} {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref gm_top
xinput vref 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2)
* 2 us output steps, since the step control still follows every edge: on a 5 us pd
* pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us
tran 2u 2.77m uic
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_before avg v(vref) from=650u to=700u
meas tran dv_before avg dv_r1 from=650u to=700u
meas tran vdiv_error_2ms find vdiv_error at=2.77m

* The .op is the final value. The start before the dip must have reached it, but
* the divider's last fraction of a millivolt is still draining then, so the .op,
* not the start, is what the recovery is measured against.
if op1.running and abs(vref_before - op1.vref_op) lt 2e-3 * op1.vref_op and dv_before gt 0.05
  let vref_op_mv = 1e3 * op1.vref_op
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = 770"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "supply_dip: not running before the dip: vref $&vref_before V, operating point $&op1.vref_op V, dv(r1) $&dv_before V"
end
.endc
.end
