gainmatch powerdown: pd asserted after a settled start, the standby current, and the wake-up
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100

* pd from its own rail through 1 kohm, 10 ns edges: high from 700 us to 1700 us
vpd pdsource 0 dc 0 pwl(0 0 700u 0 700.01u {vdd} 1700u {vdd} 1700.01u 0)
rpd pdsource pd 1k
xdut vdd 0 pd vref gm_top
xinput vref 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) i(vsupply)
* 2 us output steps, since the step control still follows every edge: on a 5 us pd
* pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us
tran 2u 3.7m uic
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_before avg v(vref) from=650u to=700u
meas tran dv_before avg dv_r1 from=650u to=700u
meas tran isupply_pd avg i(vsupply) from=1.2m to=1.7m
meas tran vref_pd max v(vref) from=1.2m to=1.7m
meas tran vdiv_error_2ms find vdiv_error at=3.7m

* running before pd, and down while it is high
if op1.running and abs(vref_before - op1.vref_op) lt 2e-3 * op1.vref_op and dv_before gt 0.05 and vref_pd lt 0.01
  let vref_op_mv = 1e3 * op1.vref_op
  let idd_pd_na = -1e9 * isupply_pd
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  echo "idd_pd_na = $&idd_pd_na"
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = 1700"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "powerdown: not running before pd or not down with it: vref $&vref_before V, operating point $&op1.vref_op V, with pd $&vref_pd V"
end
.endc
.end
