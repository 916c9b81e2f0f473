* gm_load: reference output load
.subckt gm_load vref vss
* 2 pF in four 15.6 um squares of mim, below the 30 um maximum side
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc3 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc4 vref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends gm_load
