gainmatch supply_sag: a 400 us sag of the supply from the operating point that leaves the core running
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu
.param sag=1.2 sag_start=100u sag_end=520u

* from the operating point, 10 us edges and 400 us at the sag level; the supply is
* back at 520 us
vsupply supply 0 dc {vdd} pwl(0 {vdd} {sag_start} {vdd} {sag_start + 10u} {sag} {sag_end - 10u} {sag} {sag_end} {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(xdut.xloop.limit) v(supply) v(vdd) v(ready)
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
  tran 2u 2.52m 0 10u
  let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
  let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  meas tran vref_before avg v(vref) from=50u to=100u
  meas tran dv_before avg dv_r1 from=50u to=100u
  meas tran vdiv_error_2ms find vdiv_error at=2.52m
  meas tran limit_sag max v(xdut.xloop.limit) from=100u to=520u

  * The transient starts at the operating point, which is the final value, and must still
  * be there when the sag starts.
  if abs(vref_before - op1.vref_op) lt 2e-4 * op1.vref_op and dv_before gt 0.05
    let vref_op_mv = 1e3 * op1.vref_op
    let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
    echo "vref_op_mv = $&vref_op_mv"
    echo "event_end_us = 520"
    echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
    echo "limit_sag_v = $&limit_sag"
    wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) 0*v(vdd)
    linearize v(vref)
    wrdata recovery.dat v(vref)
  else
    echo "supply_sag: moved before the sag: vref $&vref_before V, operating point $&op1.vref_op V, dv(r1) $&dv_before V"
  end
else
  echo "supply_sag: no running core at the operating point: vref $&vref_op V, dv(r1) $&dv_op V"
end
.endc
.end
