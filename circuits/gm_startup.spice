.subckt gm_startup vdd vss vg
* equal-segment resistor strings typed out by circuits/strings.py

* sense unit, same pfet and 2 MOhm degeneration as the core's mirror units
xms sense vg ms_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms_r1 vdd ms_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r2 ms_r1 ms_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r3 ms_r2 ms_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r4 ms_r3 ms_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r5 ms_r4 ms_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r6 ms_r5 ms_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r7 ms_r6 ms_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r8 ms_r7 ms_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r9 ms_r8 ms_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xms_r10 ms_r9 ms_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* The native sink at zero gate voltage is the only always-on path, a fraction of a nA
* to a few nA. Once the core runs, the sense unit overpowers it and drops into triode,
* so the sense leg carries only the sink's current.
xmk sense vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holds sense low against the sense unit's drain-to-well coupling during the supply ramp
xck sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* inverter, minimum-width devices
xmip kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down on vg, l=2 to keep its off leakage in the pA range
xmpd vg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1 sense vss 10f
cw2 kick vss 5f
.ends gm_startup
