* supervisor_input: what the reference drives on the chip
.subckt supervisor_input vref vss

* comparator input pair, fed from its own rail so that it stays out of the supply current
vcomp comp vss dc 1.8
xinp comp vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn comp threshold tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vthreshold threshold vss dc 0.55
itail tail vss dc 50n
.ends supervisor_input
