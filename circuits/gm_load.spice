* gm_load: reference output load
.subckt gm_load vref vss
* 12 pf in eight 27.2 um squares of mim. With r3 it filters the supply steps that reach
* vref while vg and vg2 lag the supply; each further pf slows the start and the wake-up
* at slow 0 c by about 20 us.
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc3 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc4 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc5 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc6 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc7 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc8 vref vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends gm_load
