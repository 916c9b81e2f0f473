gainmatch stb_core: loop gain of the error amplifier loop, broken at vg
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref vg_drive vg_load vg2 vg2 gm_loop
xload vref 0 gm_load
xinput vref 0 supervisor_input


* voltage and current injection at the break
vprobe vg_load vg_drive dc 0 ac 1
iprobe 0 vg_load dc 0 ac 0

.control
* the operating point must be the one that a supply ramp settles to, because newton
* can land on a false root of the kit's resistor model. 0.3 % leaves room for the
* divider's last drain at the end of the ramp.
tran 1u 800u uic
meas tran vref_settled avg v(vref) from=780u to=800u
op
let dv_r1 = v(xdut.vr1) - v(xdut.e2)
if abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and abs(v(vref) - tran1.vref_settled) lt 3e-3 * v(vref)
  ac dec 20 1 100meg
  let voltage_ratio = -v(vg_drive) / v(vg_load)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 100meg
  let current_ratio = -i(vprobe) / (i(vprobe) - 1)

  * general double-injection formula
  let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac dc_gain_db find loop_db at=1
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let pm_deg = 180 + phase_at_unity
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_db = $&dc_gain_db"
  let unity_khz = unity_hz / 1e3
  echo "unity_khz = $&unity_khz"
else
  echo "stb_core: not running: vref $&v(vref) V, ramp end $&tran1.vref_settled V, dv(r1) $&dv_r1 V"
end
.endc
.end
