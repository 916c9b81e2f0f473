* gm_top: the reference as placed, with each loop net joined and its own load
.include gm_loop.spice

.subckt gm_top vdd vss pd vref ready
xloop vdd vss pd vref ready vg vg vg2 vg2 gm_loop
xload vref vss gm_load
.ends gm_top
