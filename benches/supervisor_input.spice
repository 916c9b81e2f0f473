* supervisor_input: what the reference drives on the chip
.subckt supervisor_input vref ready vdd vss

* comparator input pair, fed from its own rail so that it stays out of the supply current
vcomp comp vss dc 1.8
xinp comp vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn comp threshold tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vthreshold threshold vss dc 0.55
itail tail vss dc 50n

* logic input on ready, a minimum inverter on the block's supply
xrp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends supervisor_input
