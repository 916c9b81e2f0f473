gainmatch supply_pause: a supply ramp that pauses below the operating range
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu
.param pause=1.3

* 10 us to the pause level, 700 us there, 10 us on to vdd; the supply is in range at 720 us
vsupply supply 0 dc {vdd} pwl(0 0 10u {pause} 710u {pause} 720u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.xloop.enable) lt 0.1
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(supply) v(vdd) v(ready)
* 2 us output steps, since the step control still follows every edge: on a 5 us pd
* pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us. Steps
* of up to 10 us where nothing moves gave the same recovery within 0.4 us and the same
* 2 ms error within 0.0002 % after a dip to 0 v at slow.
tran 2u 2.72m 0 10u uic
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_end avg v(vref) from=2.7m to=2.72m
meas tran dv_end avg dv_r1 from=2.7m to=2.72m
meas tran vdiv_error_2ms find vdiv_error at=2.72m

* the .op is the final value, and the end of the run must be near it
if op1.running and abs(vref_end - op1.vref_op) lt 1e-2 * op1.vref_op and dv_end gt 0.05
  let vref_op_mv = 1e3 * op1.vref_op
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = 720"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) 0*v(vdd)
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "supply_pause: not running at the end: vref $&vref_end V, operating point $&op1.vref_op V, dv(r1) $&dv_end V"
end
.endc
.end
