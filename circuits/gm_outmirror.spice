.subckt gm_outmirror vdd vss vg2 vr2 vref

* m4 into r2
* unit pfet of the vg line, 1.6 meg of eight segments for 0.2 v at 125 na
xrd4_1 vdd d4_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_2 d4_1 d4_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_3 d4_2 d4_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_4 d4_3 d4_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_5 d4_4 d4_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_6 d4_5 d4_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_7 d4_6 d4_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_8 d4_7 s4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm4 vr2 vg2 s4 vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* m5 into r3
* same unit as m4
xrd5_1 vdd d5_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_2 d5_1 d5_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_3 d5_2 d5_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_4 d5_3 d5_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_5 d5_4 d5_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_6 d5_5 d5_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_7 d5_6 d5_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_8 d5_7 s5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm5 vref vg2 s5 vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* r2, 14.2 segments
* the short last segment sets the fraction
xr2_1 vr2 r2_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_15 r2_14 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=27

* r3, 13.5 segments
xr3_1 vref r3_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_10 r3_9 r3_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_11 r3_10 r3_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_12 r3_11 r3_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_13 r3_12 r3_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_14 r3_13 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=67.5

* vbe loop compensation
* sets the dominant pole at vg2 and holds m4 and m5 vsg across supply steps
xcc1 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcc2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wire load estimates
cw1 vg2 vss 30f
cw2 vr2 vss 20f
.ends gm_outmirror
