gainmatch startup: vref after a 10 us supply ramp
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input


.control
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.xloop.enable) lt 0.1
if running
  let vref_op_mv = 1e3 * v(vref)
  echo "vref_op_mv = $&vref_op_mv"
else
  echo "startup: not running at the operating point: vref $&v(vref) V, dv(r1) $&dv_r1 V"
end

* 2 us output steps, since the step control still follows every edge: at slow and 0 c
* 0.25 us gave the same settling time and a peak within 0.002 %
tran 2u 800u uic
wrdata startup.dat v(vref)
wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) 0*v(vdd)
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
meas tran vdiv_error_500us find vdiv_error at=500u
meas tran limit_late max v(xdut.xloop.limit) from=400u to=800u
meas tran enable_end find v(xdut.xloop.enable) at=800u
if op1.running
  let vdiv_error_mv = 1e3 * abs(vdiv_error_500us)
  echo "vdiv_error_mv = $&vdiv_error_mv"
  echo "limit_late_v = $&limit_late"
  echo "enable_end_v = $&enable_end"
end
.endc
.end
