.subckt gm_startup vdd vss pd vg kick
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

* sink, 50 narrow segments of about 0.8 meg. The kick stays on until the sense unit
* carries about a quarter of its nominal current, and comes back whenever the core
* current collapses. A zero-gate native sink released at its own leakage instead,
* a fraction of a nanoampere at slow 0 c.
xrs1 sense sink1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs2 sink1 sink2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs3 sink2 sink3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs4 sink3 sink4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs5 sink4 sink5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs6 sink5 sink6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs7 sink6 sink7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs8 sink7 sink8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs9 sink8 sink9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs10 sink9 sink10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs11 sink10 sink11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs12 sink11 sink12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs13 sink12 sink13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs14 sink13 sink14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs15 sink14 sink15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs16 sink15 sink16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs17 sink16 sink17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs18 sink17 sink18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs19 sink18 sink19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs20 sink19 sink20 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs21 sink20 sink21 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs22 sink21 sink22 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs23 sink22 sink23 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs24 sink23 sink24 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs25 sink24 sink25 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs26 sink25 sink26 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs27 sink26 sink27 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs28 sink27 sink28 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs29 sink28 sink29 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs30 sink29 sink30 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs31 sink30 sink31 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs32 sink31 sink32 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs33 sink32 sink33 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs34 sink33 sink34 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs35 sink34 sink35 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs36 sink35 sink36 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs37 sink36 sink37 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs38 sink37 sink38 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs39 sink38 sink39 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs40 sink39 sink40 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs41 sink40 sink41 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs42 sink41 sink42 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs43 sink42 sink43 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs44 sink43 sink44 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs45 sink44 sink45 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs46 sink45 sink46 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs47 sink46 sink47 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs48 sink47 sink48 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs49 sink48 sink49 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrs50 sink49 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135

* holds sense low against the sense unit's drain-to-well coupling during the supply ramp
xck sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* nor of sense and pd, minimum-width devices: no kick in power-down
xmip1 kickup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip2 kick sense kickup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin1 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin2 kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down on vg, l=2 to keep its off leakage in the pA range. Two narrow segments
* hold it under a microamp: unlimited, it took vg to vss at full supply after pd, and
* every mirror unit drove vref to +15 % before the error loop caught up.
xmpd vg kick kicksource vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrk1 kicksource kickstring1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrk2 kickstring1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135
.ends gm_startup
