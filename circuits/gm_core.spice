.subckt gm_core vdd vss vg ve1 vr1 e2 iptat
* equal-segment resistor strings and the q2 array typed out by circuits/strings.py
* r1 sits in gm_outmirror, in one array with r2 and r3

* mirror units: w/l 20 keeps vg high enough for the error pair at 1.62 V, and
* ten 200 kOhm segments drop 0.2 V at 100 nA to divide the threshold mismatch

* m1, first of three units
xm1a ve1 vg m1a_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1a_r1 vdd m1a_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r2 m1a_r1 m1a_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r3 m1a_r2 m1a_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r4 m1a_r3 m1a_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r5 m1a_r4 m1a_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r6 m1a_r5 m1a_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r7 m1a_r6 m1a_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r8 m1a_r7 m1a_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r9 m1a_r8 m1a_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1a_r10 m1a_r9 m1a_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* m1, second unit
xm1b ve1 vg m1b_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1b_r1 vdd m1b_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r2 m1b_r1 m1b_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r3 m1b_r2 m1b_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r4 m1b_r3 m1b_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r5 m1b_r4 m1b_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r6 m1b_r5 m1b_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r7 m1b_r6 m1b_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r8 m1b_r7 m1b_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r9 m1b_r8 m1b_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1b_r10 m1b_r9 m1b_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* m1, third unit
xm1c ve1 vg m1c_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1c_r1 vdd m1c_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r2 m1c_r1 m1c_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r3 m1c_r2 m1c_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r4 m1c_r3 m1c_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r5 m1c_r4 m1c_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r6 m1c_r5 m1c_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r7 m1c_r6 m1c_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r8 m1c_r7 m1c_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r9 m1c_r8 m1c_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm1c_r10 m1c_r9 m1c_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* m2 unit
xm2 vr1 vg m2_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2_r1 vdd m2_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r2 m2_r1 m2_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r3 m2_r2 m2_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r4 m2_r3 m2_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r5 m2_r4 m2_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r6 m2_r5 m2_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r7 m2_r6 m2_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r8 m2_r7 m2_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r9 m2_r8 m2_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm2_r10 m2_r9 m2_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* m3 unit
xm3 iptat vg m3_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm3_r1 vdd m3_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r2 m3_r1 m3_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r3 m3_r2 m3_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r4 m3_r3 m3_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r5 m3_r4 m3_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r6 m3_r5 m3_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r7 m3_r6 m3_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r8 m3_r7 m3_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r9 m3_r8 m3_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm3_r10 m3_r9 m3_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

* q1, one unit at the centre of a 5 x 5 common centroid
xq1 vss vss ve1 sky130_fd_pr__pnp_05v5_W0p68L0p68

* q2, the 24 units around q1, each its own instance for its own mismatch draw
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_9 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_10 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_11 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_12 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_13 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_14 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_15 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_16 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_17 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_18 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_19 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_20 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_21 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_22 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_23 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_24 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends gm_core
