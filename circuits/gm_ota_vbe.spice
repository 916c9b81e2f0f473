.subckt gm_ota_vbe vdd vss inp inn out vg

* bias leg from vg
* project unit, 2 meg of ten segments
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
* two nfet diodes against one mirror halve the unit current
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet diode and tail, wide for a tail vsd near 0.1 v in weak inversion
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* 400 um2 each for offset, long for a high vsg, wells on the tail so the
* gate charge follows the inputs instead of loading the divider
xmpa1 stackp inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa2 mirror inp stackp tail sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb1 stackn inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb2 out inn stackn tail sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
* 200 um2 each so the load adds less offset than the pair
xmla1 mirror mirror loadp vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmla2 loadp mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlb1 out mirror loadn vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlb2 loadn mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load estimates
cw1 out vss 20f
cw2 tail vss 10f
cw3 mirror vss 10f
.ends gm_ota_vbe
