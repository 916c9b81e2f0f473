.subckt gm_divider ve1 vss vdiv

* upper diode, well on ve1
* eight pieces of 3.2 x 20 for 512 um2 and about 2 na at fast 70 c
xmu1 upper1 vdiv ve1 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu2 upper2 vdiv upper1 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu3 upper3 vdiv upper2 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu4 upper4 vdiv upper3 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu5 upper5 vdiv upper4 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu6 upper6 vdiv upper5 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu7 upper7 vdiv upper6 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu8 vdiv vdiv upper7 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98

* lower diode, well on vdiv
* same as the upper one
xml1 lower1 vss vdiv vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml2 lower2 vss lower1 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml3 lower3 vss lower2 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml4 lower4 vss lower3 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml5 lower5 vss lower4 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml6 lower6 vss lower5 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml7 lower7 vss lower6 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml8 vss vss lower7 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98

* capacitive divider for start-up, top plates on vdiv
xcu1 vdiv ve1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire and lower well load estimates
cw1 vdiv vss 20f
cw2 vdiv vss 150f
.ends gm_divider
