.subckt gm_control vdd vss pd kick limit vg vg2 hold
* equal-segment resistor string typed out by circuits/strings.py

* pd inverter
xpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down switches
* l=0.5 because a minimum-length pfet on vg leaks nanoamps at fast and 70 c, which
* the error pair must sink with millivolts of input
xpvg vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vg2 would only creep up through its diode unit, whose current falls as 1/t
xpvg2 vg2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trigger, kick or limit outside power-down
* pd has switches of its own, so that the hold never stands in for them
xpt1 trigger1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 triggerb limit trigger1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 triggerb pdb trigger1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt1 triggerb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt2 triggerb limit trigger2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt3 trigger2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold
* rises at once with any trigger, and falls through 20 meg into 1 pf once every
* trigger has gone, so the drive discharge outlasts the detector it silences by
* about 25 us. The string carries current only during that fall.
xph hold triggerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrh1 hold holdstring1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh2 holdstring1 holdstring2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh3 holdstring2 holdstring3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh4 holdstring3 holdstring4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh5 holdstring4 holdstring5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh6 holdstring5 holdstring6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh7 holdstring6 holdstring7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh8 holdstring7 holdstring8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh9 holdstring8 holdstring9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh10 holdstring9 holdstring10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh11 holdstring10 holdstring11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh12 holdstring11 holdstring12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh13 holdstring12 holdstring13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh14 holdstring13 holdstring14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh15 holdstring14 holdstring15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh16 holdstring15 holdstring16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh17 holdstring16 holdstring17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh18 holdstring17 holdstring18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh19 holdstring18 holdstring19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh20 holdstring19 holdstring20 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh21 holdstring20 holdstring21 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh22 holdstring21 holdstring22 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh23 holdstring22 holdstring23 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh24 holdstring23 holdstring24 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh25 holdstring24 holdstring25 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrh26 holdstring25 holdfoot vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xnh holdfoot triggerb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends gm_control
