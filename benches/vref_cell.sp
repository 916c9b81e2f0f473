gainmatch vref_cell: the whole reference with one drawn cell, settled after a supply ramp
.include $ROOT/circuits/gm_core.spice
.include $ROOT/circuits/gm_ota_err.spice
.include $ROOT/circuits/gm_outmirror.spice
.include $ROOT/circuits/gm_ota_vbe.spice
.include $ROOT/circuits/gm_divider.spice
.include $ROOT/circuits/gm_startup.spice
.include $ROOT/circuits/gm_load.spice
.include $ROOT/circuits/gm_control.spice
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref gm_top
xinput vref 0 supervisor_input

.control
save v(vref) v(xdut.xloop.vr1) v(xdut.xloop.e2)
tran 1u 1m uic
meas tran vref_end avg v(vref) from=0.95m to=1m
meas tran vref_late avg v(vref) from=0.85m to=0.9m
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran dv_end avg dv_r1 from=0.95m to=1m

* a settled, running core only
if abs(vref_end - vref_late) lt 1e-3 * vref_end and dv_end gt 0.05
  let vref_mv = 1e3 * vref_end
  echo "vref_mv = $&vref_mv"
else
  echo "vref_cell: not settled: end $&vref_end V, 100 us before $&vref_late V, dv(r1) $&dv_end V"
end
.endc
.end
