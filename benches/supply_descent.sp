gainmatch supply_descent: the supply lowered from the operating point to 1.0 V at 1 mV/us and brought back
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu
.param fall_start=50u
.param fall_end={fall_start + (vdd - 1.0) * 1m}
.param rise_start={fall_end + 100u}
.param rise_end={rise_start + (vdd - 1.0) * 1m}

vsupply supply 0 dc {vdd} pwl(0 {vdd} {fall_start} {vdd} {fall_end} 1.0 {rise_start} 1.0 {rise_end} {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
save v(vref) v(supply) v(vdd) v(ready) v(xdut.xloop.limit) v(xdut.xloop.vr1) v(xdut.xloop.e2)
+ v(xdut.xloop.enable)
* newton can land on a false root of the kit's resistor model, and a transient from
* there can stall, so the run goes on only from a running core with the equaliser let go
op
let vref_op = v(vref)
let dv_op = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(vref_op - 0.6) lt 0.018 and dv_op gt 0.05 and v(xdut.xloop.enable) lt 0.1
if running
  * 1.05 ms after the supply is back, the window of the ready rows. Steps of at most
  * 2 us, since with 5 us the hold node ran away to a false root of the kit's resistor
  * model at sf_cold (-6 kV) at one time point.
  let span = 1.2e-3 + 2 * (v(supply) - 1.0) * 1e-3
  tran 2u $&span 0 2u
  meas tran vref_before avg v(vref) from=20u to=50u
  if abs(vref_before - op1.vref_op) lt 2e-4 * op1.vref_op
    let vref_op_mv = 1e3 * op1.vref_op
    echo "vref_op_mv = $&vref_op_mv"
    wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) 0*v(vdd) v(xdut.xloop.limit)
  else
    echo "supply_descent: moved before the descent: vref $&vref_before V, operating point $&op1.vref_op V"
  end
else
  echo "supply_descent: no running core at the operating point: vref $&vref_op V, dv(r1) $&dv_op V"
end
.endc
.end
