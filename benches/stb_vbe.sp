gainmatch stb_vbe: loop gain of the vbe amplifier loop, broken at vg2
.include $ROOT/circuits/gm_loop.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 100
xdut vdd 0 0 vref ready vg vg vg2_drive vg2_load gm_loop
xload vref 0 gm_load
xinput vref ready vdd 0 supervisor_input


* voltage and current injection at the break
vprobe vg2_load vg2_drive dc 0 ac 1
iprobe 0 vg2_load dc 0 ac 0

* the split loop's .op can land on a false point with vg2 near vdd, so it starts near its own
.nodeset v(vg2_drive)={vdd - 1.1} v(vg2_load)={vdd - 1.1}

.control
* newton can land on a false root of the kit's resistor model, so the operating point
* must be a running core with the divider's equaliser let go
op
let dv_r1 = v(xdut.vr1) - v(xdut.e2)
if abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.enable) lt 0.1
  ac dec 20 1 100meg
  let voltage_ratio = -v(vg2_drive) / v(vg2_load)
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
  echo "stb_vbe: not running: vref $&v(vref) V, dv(r1) $&dv_r1 V, enable $&v(xdut.enable) V"
end
.endc
.end
