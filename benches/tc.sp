gainmatch tc: vref from 0 to 70 C at the corner's process and supply
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

* flat, so that each transient starts at the operating point; a start from zero
* switches it to a 10 us ramp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

* A dc temperature sweep of this circuit lands on false operating points of the
* kit's resistor model (thousands of volts on one string), so every temperature gets
* its own transient and its settled end is taken. The transient starts at that
* temperature's operating point when that is a running core with the equaliser let go,
* and from zero on the supply ramp otherwise, because a transient from a false root can
* stall.
.control
save v(vref) v(supply) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(xdut.xloop.enable)
setplot const
let temperature = vector(8) * 10
let settled = vector(8)
let k = 0
while k lt 8
  let t = const.temperature[k]
  option temp = $&t
  op
  let vref_start = v(vref)
  let dv_start = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  let enable_start = v(xdut.xloop.enable)
  let vdd_set = v(supply)
  set supply_level = "$&vdd_set"
  if abs(vref_start - 0.6) lt 0.018 and dv_start gt 0.05 and enable_start lt 0.1
    tran 1u 200u
  else
    echo "tc: no running core at the operating point at $&t C (vref $&vref_start V, dv(r1) $&dv_start V, enable $&enable_start V), so from zero"
    alter vsupply pwl = [ 0 0 10u $supply_level ]
    * A vntol of 0.1 mv for this start alone: at sf_cold and 60 c newton chattered on
    * the inner nodes of a subthreshold stack that is still off early in the ramp, and
    * the run stalled. It moves the settled Vref by well under the box's span.
    option vntol=1e-4
    tran 1u 1.2m uic
    option vntol=1e-7
    alter vsupply pwl = [ 0 $supply_level 1 $supply_level ]
  end
  let last = length(time) - 1
  let stop = time[last]
  let end_from = stop - 20u
  let late_from = stop - 120u
  let late_to = stop - 100u
  meas tran vref_end avg v(vref) from=$&end_from to=$&stop
  meas tran vref_late avg v(vref) from=$&late_from to=$&late_to
  let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  meas tran dv_end avg dv_r1 from=$&end_from to=$&stop
  if abs(vref_end - vref_late) gt 1e-4 * vref_end or dv_end lt 0.05
    echo "tc: not settled at $&t C"
    let const.settled[k] = 0
  else
    let const.settled[k] = vref_end
  end
  destroy all
  setplot const
  let k = k + 1
end
setplot const
if vecmin(settled) gt 0
  setscale temperature
  wrdata tc.dat settled
end
.endc
.end
