gainmatch psrr: supply rejection through the supply's source resistance
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input


.control
* newton can land on a false root of the kit's resistor model, so the operating point
* must be a running core with the divider's equaliser let go
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
if abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.xloop.enable) lt 0.1
  ac dec 20 10 1meg
  let rejection = -db(v(vref))
  meas ac psrr_100hz_db find rejection at=100
  meas ac psrr_10khz_db find rejection at=10k
  meas ac psrr_100khz_db find rejection at=100k
  echo "psrr_100hz_db = $&psrr_100hz_db"
  echo "psrr_10khz_db = $&psrr_10khz_db"
  echo "psrr_100khz_db = $&psrr_100khz_db"
  wrdata psrr.dat rejection
else
  echo "psrr: not running: vref $&v(vref) V, dv(r1) $&dv_r1 V, enable $&v(xdut.xloop.enable) V"
end
.endc
.end
