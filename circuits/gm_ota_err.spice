.subckt gm_ota_err vdd vss inp inn out vg
* equal-segment resistor strings typed out by circuits/strings.py

* input pair, w*l 200 um2 each for offset, w/l 0.5 to keep the tail above 0.1 V when hot
xmi1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2 out inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, w/l 0.067 so that its gm and offset stay below the pair's
xml1a l1a d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1b l1b d1 l1a vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1c d1 d1 l1b vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2a l2a d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2b l2b d1 l2a vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2c out d1 l2b vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, one finger against the bias diode's two for half the leg current
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias diode, two fingers
xmb1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias unit, same pfet and 2 MOhm degeneration as the core's mirror units
xmb bias vg mb_s vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmb_r1 vdd mb_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r2 mb_r1 mb_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r3 mb_r2 mb_r3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r4 mb_r3 mb_r4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r5 mb_r4 mb_r5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r6 mb_r5 mb_r6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r7 mb_r6 mb_r7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r8 mb_r7 mb_r8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r9 mb_r8 mb_r9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmb_r10 mb_r9 mb_s vss sky130_fd_pr__res_xhigh_po_1p41 l=135

.ends gm_ota_err
