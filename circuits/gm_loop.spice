* gm_loop: the reference with both loop nets split for the stability benches
.subckt gm_loop vdd vss pd vref ready vg_drive vg_load vg2_drive vg2_load

* ptat loop
xcore vdd vss vg_load ve1 vr1 e2 vref gm_core
xerr vdd vss vr1 ve1 vg_drive vg_load gm_ota_err
xstart vdd vss pd vg_load kick gm_startup

* ctat leg
xdiv vdd vss ve1 vdiv count hold pd enable gm_divider
xvbe vdd vss vr2 vdiv vg2_drive vg_load count pd hold limit nbias pbias gm_ota_vbe
xout vdd vss vg2_load vr2 vref vr1 e2 gm_outmirror

* power-down and hold
xcontrol vdd vss pd kick limit vg_load vg2_load hold gm_control

* reference good
xready vdd vss pd kick hold limit enable vg_drive ve1 nbias pbias ready gm_ready
.ends gm_loop
