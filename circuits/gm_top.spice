* gm_top: the reference as placed, with each loop net joined
.subckt gm_top vdd vss vref
xloop vdd vss vref vg vg vg2 vg2 gm_loop
.ends gm_top
