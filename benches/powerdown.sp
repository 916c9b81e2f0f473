gainmatch powerdown: pd asserted at the operating point, the standby current, and the wake-up
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu

vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* pd from its own rail through 1 kohm, 10 ns edges: high from 100 us to 1100 us
vpd pdsource 0 dc 0 pwl(0 0 100u 0 100.01u {vdd} 1100u {vdd} 1100.01u 0)
rpd pdsource pd 1k
xdut vdd 0 pd vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) i(vsupply) v(supply) v(vdd) v(ready) v(pd)
+ v(xdut.xloop.enable)
* Newton can land on a false root of the kit's resistor model, or on the state with the
* VBE loop off (at tt with KLU once every cell was drawn), and a transient from there can
* stall. The run then starts from zero on a 10 us supply ramp and meets pd 1 ms later.
op
let vref_op = v(vref)
let dv_op = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(vref_op - 0.6) lt 0.018 and dv_op gt 0.05 and v(xdut.xloop.enable) lt 0.1
let vdd_set = v(supply)
set supply_level = "$&vdd_set"
if running
  let shift = 0
  * 2 us output steps, since the step control still follows every edge: on a 5 us pd
  * pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us. Steps
  * of up to 10 us where nothing moves gave the same recovery within 0.4 us and the same
  * 2 ms error within 0.0002 % after a dip to 0 v at slow.
  tran 2u 3.1m 0 10u
else
  echo "powerdown: no running core at the operating point (vref $&vref_op V, dv(r1) $&dv_op V), so from zero"
  let shift = 1m
  alter vsupply pwl = [ 0 0 10u $supply_level ]
  alter vpd pwl = [ 0 0 1.1m 0 1.10001m $supply_level 2.1m $supply_level 2.10001m 0 ]
  tran 2u 4.1m 0 10u uic
end
let settled_from = 50u + op1.shift
let pd_rise = 100u + op1.shift
let pd_from = 0.6m + op1.shift
let pd_end = 1.1m + op1.shift
let late = 3.1m + op1.shift
let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
meas tran vref_before avg v(vref) from=$&settled_from to=$&pd_rise
meas tran dv_before avg dv_r1 from=$&settled_from to=$&pd_rise
meas tran isupply_pd avg i(vsupply) from=$&pd_from to=$&pd_end
meas tran vref_pd max v(vref) from=$&pd_from to=$&pd_end
meas tran vdiv_error_2ms find vdiv_error at=$&late
let final = op1.vref_op
let earlier_from = settled_from - 50u
meas tran vref_earlier avg v(vref) from=$&earlier_from to=$&settled_from
if not op1.running
  let final = vref_before
end

* The operating point is the final value. Vref must still be there when pd rises, and
* down while pd is high. From zero it must have stopped moving before pd rises.
let still = abs(vref_before - final) lt 2e-4 * final
if not op1.running
  let still = abs(vref_before - vref_earlier) lt 2e-4 * final
end
if still and dv_before gt 0.05 and vref_pd lt 0.01
  let vref_op_mv = 1e3 * final
  let idd_pd_na = -1e9 * isupply_pd
  let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
  let event_end_us = 1e6 * pd_end
  echo "idd_pd_na = $&idd_pd_na"
  echo "vref_op_mv = $&vref_op_mv"
  echo "event_end_us = $&event_end_us"
  echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
  wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) v(pd)
  linearize v(vref)
  wrdata recovery.dat v(vref)
else
  echo "powerdown: moved before pd or not down with it: vref $&vref_before V, operating point $&final V, with pd $&vref_pd V"
end
.endc
.end
