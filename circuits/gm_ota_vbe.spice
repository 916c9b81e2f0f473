.subckt gm_ota_vbe vdd vss inp inn out vg
* equal-segment resistor strings typed out by circuits/strings.py

* bias leg from vg
* project unit on 2 meg of ten segments, about 96 na
xru1 vdd unit1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru2 unit1 unit2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru3 unit2 unit3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru4 unit3 unit4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru5 unit4 unit5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru6 unit5 unit6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru7 unit6 unit7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru8 unit7 unit8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru9 unit8 unit9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru10 unit9 unitsource vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmu nbias vg unitsource vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
* two nfet diodes against one mirror halve the unit current, 2/8 for a vgs near 0.5 v
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet diode and tail, 20/4 so the tail stays saturated near 0.1 v of vsd
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* two 7 x 14 pieces each, w/l 0.25 for a high vsg; 196 um2 halves the gate charge
* that vdiv takes at start-up, for about 0.7 mv of offset.
* wells on the tail, so no body effect squeezes the tail at slow 0 c and the gate
* capacitance follows the inputs
xmpa1 stackp1 inp tail tail sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpa2 mirror inp stackp1 tail sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpb1 stackn1 inn tail tail sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpb2 out inn stackn1 tail sky130_fd_pr__pfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mirror load
* six 1 x 20 pieces each: low gm/id so the load adds little offset, and a vgs near
* the middle of the vg2 range to keep the systematic offset small
xmla1 loadp1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla2 loadp2 mirror loadp1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla3 loadp3 mirror loadp2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla4 loadp4 mirror loadp3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla5 loadp5 mirror loadp4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla6 mirror mirror loadp5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb1 loadn1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb2 loadn2 mirror loadn1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb3 loadn3 mirror loadn2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb4 loadn4 mirror loadn3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb5 loadn5 mirror loadn4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb6 out mirror loadn5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw1 out vss 20f
cw2 tail vss 10f
cw3 mirror vss 10f
.ends gm_ota_vbe
