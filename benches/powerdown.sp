gainmatch powerdown: pd asserted at the operating point, the standby current, and the wake-up
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu

vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* pd from its own rail through 1 kohm, 10 ns edges: high from 100 us to 1100 us
vpd pdsource 0 dc 0 pwl(0 0 100u 0 100.01u {vdd} 1100u {vdd} 1100.01u 0)
rpd pdsource pd 1k
xdut vdd 0 pd vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) i(vsupply) v(supply) v(vdd) v(ready) v(pd)
+ v(xdut.xloop.enable)
* newton can land on a false root of the kit's resistor model, and a transient from
* there can stall, so the run goes on only from a running core with the equaliser let go
op
let vref_op = v(vref)
let dv_op = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(vref_op - 0.6) lt 0.018 and dv_op gt 0.05 and v(xdut.xloop.enable) lt 0.1
if running
  * 2 us output steps, since the step control still follows every edge: on a 5 us pd
  * pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us. Steps
  * of up to 10 us where nothing moves gave the same recovery within 0.4 us and the same
  * 2 ms error within 0.0002 % after a dip to 0 v at slow.
  tran 2u 3.1m 0 10u
  let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
  let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  meas tran vref_before avg v(vref) from=50u to=100u
  meas tran dv_before avg dv_r1 from=50u to=100u
  meas tran isupply_pd avg i(vsupply) from=0.6m to=1.1m
  meas tran vref_pd max v(vref) from=0.6m to=1.1m
  meas tran vdiv_error_2ms find vdiv_error at=3.1m

  * The transient starts at the operating point, which is the final value. It must still
  * be there when pd rises, and down while pd is high.
  if abs(vref_before - op1.vref_op) lt 2e-4 * op1.vref_op and dv_before gt 0.05 and vref_pd lt 0.01
    let vref_op_mv = 1e3 * op1.vref_op
    let idd_pd_na = -1e9 * isupply_pd
    let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
    echo "idd_pd_na = $&idd_pd_na"
    echo "vref_op_mv = $&vref_op_mv"
    echo "event_end_us = 1100"
    echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
    wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) v(pd)
    linearize v(vref)
    wrdata recovery.dat v(vref)
  else
    echo "powerdown: moved before pd or not down with it: vref $&vref_before V, operating point $&op1.vref_op V, with pd $&vref_pd V"
  end
else
  echo "powerdown: no running core at the operating point: vref $&vref_op V, dv(r1) $&dv_op V"
end
.endc
.end
