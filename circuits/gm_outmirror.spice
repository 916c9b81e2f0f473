.subckt gm_outmirror vdd vss vg2 vr2 vref vr1 e2
* equal-segment resistor strings typed out by circuits/strings.py

* m4 into r2
* degenerated unit, 60/3 on 1.6 meg of eight segments for 0.2 v at 125 na
xrd4_1 vdd m4string1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_2 m4string1 m4string2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_3 m4string2 m4string3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_4 m4string3 m4string4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_5 m4string4 m4string5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_6 m4string5 m4string6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_7 m4string6 m4string7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4_8 m4string7 m4source vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm4 vr2 vg2 m4source vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* m5 into r3
* same unit as m4
xrd5_1 vdd m5string1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_2 m5string1 m5string2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_3 m5string2 m5string3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_4 m5string3 m5string4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_5 m5string4 m5string5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_6 m5string5 m5string6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_7 m5string6 m5string7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5_8 m5string7 m5source vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xm5 vref vg2 m5source vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* r2, 13.617 segments for about 2.72 meg
* the short last segment sets the fraction
xr2_1 vr2 r2tap1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_2 r2tap1 r2tap2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_3 r2tap2 r2tap3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_4 r2tap3 r2tap4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_5 r2tap4 r2tap5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_6 r2tap5 r2tap6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_7 r2tap6 r2tap7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_8 r2tap7 r2tap8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_9 r2tap8 r2tap9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_10 r2tap9 r2tap10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_11 r2tap10 r2tap11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_12 r2tap11 r2tap12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_13 r2tap12 r2tap13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr2_14 r2tap13 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=83.3

* r3, 13.271 segments for about 2.65 meg
xr3_1 vref r3tap1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_2 r3tap1 r3tap2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_3 r3tap2 r3tap3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_4 r3tap3 r3tap4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_5 r3tap4 r3tap5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_6 r3tap5 r3tap6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_7 r3tap6 r3tap7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_8 r3tap7 r3tap8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_9 r3tap8 r3tap9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_10 r3tap9 r3tap10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_11 r3tap10 r3tap11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_12 r3tap11 r3tap12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_13 r3tap12 r3tap13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr3_14 r3tap13 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=36.59

* r1, six 200 kOhm segments set i2 near 96 nA from dv of 115 mV
xr1_1 vr1 r1_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xr1_6 r1_5 e2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
.ends gm_outmirror
