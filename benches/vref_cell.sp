gainmatch vref_cell: the whole reference with one drawn cell, at its settled operating point
.include $ROOT/circuits/gm_core.spice
.include $ROOT/circuits/gm_ota_err.spice
.include $ROOT/circuits/gm_outmirror.spice
.include $ROOT/circuits/gm_ota_vbe.spice
.include $ROOT/circuits/gm_divider.spice
.include $ROOT/circuits/gm_startup.spice
.include $ROOT/circuits/gm_load.spice
.include $ROOT/circuits/gm_control.spice
.include $ROOT/circuits/gm_ready.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

* flat, so that the transient starts at the operating point; a start from zero
* switches it to a 10 us ramp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

* the settled end of a transient from the operating point, where that is a running core
* with the equaliser let go, and otherwise (a false root of the kit's resistor model) from
* zero on the ramp for 1 ms
.control
save v(vref) v(supply) i(vsupply) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(xdut.xloop.enable)
op
let vref_start = v(vref)
let dv_start = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let enable_start = v(xdut.xloop.enable)
if abs(vref_start - 0.6) lt 0.018 and dv_start gt 0.05 and enable_start lt 0.1
  tran 1u 200u
else
  echo "vref_cell: no running core at the operating point (vref $&vref_start V), so from zero"
  let vdd_set = v(supply)
  alter vsupply pwl = [ 0 0 10u $&vdd_set ]
  tran 1u 1m uic
end
let stop = time[length(time) - 1]
let end_from = stop - 50u
let late_from = stop - 150u
let late_to = stop - 100u
meas tran vref_end avg v(vref) from=$&end_from to=$&stop
meas tran isupply avg i(vsupply) from=$&end_from to=$&stop
meas tran vref_late avg v(vref) from=$&late_from to=$&late_to
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran dv_end avg dv_r1 from=$&end_from to=$&stop

* a settled, running core only
if abs(vref_end - vref_late) lt 1e-3 * vref_end and dv_end gt 0.05
  let vref_mv = 1e3 * vref_end
  let idd_ua = -1e6 * isupply
  echo "vref_mv = $&vref_mv"
  echo "idd_ua = $&idd_ua"
else
  echo "vref_cell: not settled: end $&vref_end V, 100 us before $&vref_late V, dv(r1) $&dv_end V"
end
.endc
.end
