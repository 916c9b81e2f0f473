gainmatch pd_events: pd in the middle of other events, and the wake-up after it
.include $ROOT/circuits/gm_top.spice
.include $ROOT/benches/supervisor_input.spice
* KLU, since the default solver spent 162 s of a 226 s powerdown run at slow
* refactoring its matrix; KLU gave the same standby current and 2 ms error in 36 s
.options klu
.param event=1

* Every event ends at 520 us, where the recovery is measured from. Events 1 and 3
* start at the operating point, event 2 from zero.
* 1: a 5 us pd pulse in normal operation, ending at 520 us
* 2: pd held from power-up and released half way up a 100 us supply ramp that ends at 520 us
* 3: a 100 us pd pulse in the middle of a 400 us sag to 1.2 v, which ends at 520 us
.param pd_rise={event == 1 ? 515u : event == 2 ? 1n : 200u}
.param pd_fall={event == 1 ? 520u : event == 2 ? 470u : 300u}
.param pd_first={event == 2 ? 0 : 1.8}
.param supply_first={event == 2 ? 0 : vdd}
.param ramp_start={event == 2 ? 420u : 1n}
.param ramp_end={event == 2 ? 520u : 10u}
.param depth={event == 3 ? vdd - 1.2 : 0}
vsupply ramped 0 dc {vdd} pwl(0 {supply_first} {ramp_start} {supply_first} {ramp_end} {vdd})
vsag supply ramped dc 0 pwl(0 0 100u 0 110u {-depth} 510u {-depth} 520u 0)
rsupply supply vdd 100

* pd from a kit inverter on the block's own supply, its input through 1 kohm with 10 ns edges
vpdn pdnsource 0 dc 1.8 pwl(0 {pd_first} {pd_rise} {pd_first} {pd_rise + 10n} 0 {pd_fall} 0 {pd_fall + 10n} 1.8)
rpdn pdnsource pdn 1k
xpdp pd pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pd pdn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdut vdd 0 pd vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
* newton can land on a false root of the kit's resistor model, and a transient from
* there can stall, so the run goes on only from a running core with the equaliser let go
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let running = abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.xloop.enable) lt 0.1
let vref_op = v(vref)

save v(vref) v(xdut.xloop.vdiv) v(xdut.xloop.ve1) v(xdut.xloop.vr1) v(xdut.xloop.e2) v(supply) v(vdd) v(ready) v(pd)
if running
  * 2 us output steps, since the step control still follows every edge: on a 5 us pd
  * pulse at tt, 0.5 us gave the same peak and recovery within 0.01 % and 0.1 us. Steps
  * of up to 10 us where nothing moves gave the same recovery within 0.4 us and the same
  * 2 ms error within 0.0002 % after a dip to 0 v at slow.
  * no uic: the transient starts at the operating point of its first supply, which for
  * event 2 is zero
  tran 2u 2.52m 0 10u
  let vdiv_error = v(xdut.xloop.vdiv) - v(xdut.xloop.ve1) / 2
  let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
  meas tran vref_end avg v(vref) from=2.5m to=2.52m
  meas tran dv_end avg dv_r1 from=2.5m to=2.52m
  meas tran vdiv_error_2ms find vdiv_error at=2.52m

  if abs(vref_end - op1.vref_op) lt 1e-2 * op1.vref_op and dv_end gt 0.05
    let vref_op_mv = 1e3 * op1.vref_op
    let vdiv_2ms_mv = 1e3 * abs(vdiv_error_2ms)
    echo "vref_op_mv = $&vref_op_mv"
    echo "event_end_us = 520"
    echo "vdiv_2ms_mv = $&vdiv_2ms_mv"
    wrdata ready.dat v(vref) v(supply) v(vdd) v(ready) v(pd)
    linearize v(vref)
    wrdata recovery.dat v(vref)
  else
    echo "pd_events: not running at the end: vref $&vref_end V, operating point $&op1.vref_op V, dv(r1) $&dv_end V"
  end
else
  echo "pd_events: no running core at the operating point: vref $&vref_op V, dv(r1) $&dv_r1 V"
end
.endc
.end
