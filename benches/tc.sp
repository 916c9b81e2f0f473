gainmatch tc: vref from 0 to 70 C at the corner's process and supply
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 100
xdut vdd 0 vref gm_top
xinput vref 0 supervisor_input

.control
op
let dv_r1 = v(xdut.xloop.xcore.vr1) - v(xdut.xloop.xcore.e2)
if abs(v(vref) - 0.6) < 0.018 & dv_r1 > 0.05
  dc temp 0 70 2
  wrdata tc.dat v(vref)
else
  echo "tc: not running at the corner's temperature"
end
.endc
.end
