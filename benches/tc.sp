gainmatch tc: vref from 0 to 70 C at the corner's process and supply
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref gm_top
xinput vref 0 supervisor_input

* A dc temperature sweep of this circuit lands on false operating points of the
* kit's resistor model (thousands of volts on one string), so every temperature
* gets its own start-up transient from zero, and its settled end is taken.
.control
save v(vref) v(xdut.xloop.vr1) v(xdut.xloop.e2)

* A vntol of 0.1 mv, since this bench runs transients alone: at sf_cold and 60 c newton
* chattered on the inner nodes of a subthreshold stack that is still off early in the
* ramp, and the run stalled. It moves each settled Vref by well under the box's span.
option vntol=1e-4
setplot const
let temperature = vector(8) * 10
let settled = vector(8)
let k = 0
while k lt 8
  let t = const.temperature[k]
  option temp = $&t
  tran 1u 1.2m uic
  meas tran vref_end avg v(vref) from=1.18m to=1.2m
  meas tran vref_late avg v(vref) from=1.08m to=1.1m
  let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  meas tran dv_end avg dv_r1 from=1.18m to=1.2m
  if abs(vref_end - vref_late) gt 1e-4 * vref_end or dv_end lt 0.05
    echo "tc: not settled at $&t C"
    let const.settled[k] = 0
  else
    let const.settled[k] = vref_end
  end
  destroy
  let k = k + 1
end
setplot const
if vecmin(settled) gt 0
  setscale temperature
  wrdata tc.dat settled
end
.endc
.end
