.subckt gm_divider vdd vss ve1 vdiv
* equal-segment resistor strings typed out by circuits/strings.py

* upper diode, well on ve1
* eight 3.2 x 20 pieces, 512 um2 for matching and about 2 na at fast 70 c
xmu1 upper1 vdiv ve1 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu2 upper2 vdiv upper1 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu3 upper3 vdiv upper2 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu4 upper4 vdiv upper3 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu5 upper5 vdiv upper4 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu6 upper6 vdiv upper5 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu7 upper7 vdiv upper6 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmu8 vdiv vdiv upper7 ve1 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98

* lower diode, well on vdiv
xml1 lower1 vss vdiv vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml2 lower2 vss lower1 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml3 lower3 vss lower2 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml4 lower4 vss lower3 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml5 lower5 vss lower4 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml6 lower6 vss lower5 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml7 lower7 vss lower6 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98
xml8 vss vss lower7 vdiv sky130_fd_pr__pfet_01v8_lvt w=3.2 l=20 ad=0.928 as=0.928 pd=6.98 ps=6.98

* start-up equaliser
* thirty segments a side hold vdiv at half of ve1 while the timer runs; a resistor
* string pulls the same at every corner, where an lvt pair is weak at slow 0 c and
* loads ve1 with a microamp at fast 70 c
xreu1 ve1 equp1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu2 equp1 equp2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu3 equp2 equp3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu4 equp3 equp4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu5 equp4 equp5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu6 equp5 equp6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu7 equp6 equp7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu8 equp7 equp8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu9 equp8 equp9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu10 equp9 equp10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu11 equp10 equp11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu12 equp11 equp12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu13 equp12 equp13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu14 equp13 equp14 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu15 equp14 equp15 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu16 equp15 equp16 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu17 equp16 equp17 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu18 equp17 equp18 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu19 equp18 equp19 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu20 equp19 equp20 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu21 equp20 equp21 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu22 equp21 equp22 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu23 equp22 equp23 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu24 equp23 equp24 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu25 equp24 equp25 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu26 equp25 equp26 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu27 equp26 equp27 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu28 equp27 equp28 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu29 equp28 equp29 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xreu30 equp29 midpoint vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel1 midpoint eqdown1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel2 eqdown1 eqdown2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel3 eqdown2 eqdown3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel4 eqdown3 eqdown4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel5 eqdown4 eqdown5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel6 eqdown5 eqdown6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel7 eqdown6 eqdown7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel8 eqdown7 eqdown8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel9 eqdown8 eqdown9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel10 eqdown9 eqdown10 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel11 eqdown10 eqdown11 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel12 eqdown11 eqdown12 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel13 eqdown12 eqdown13 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel14 eqdown13 eqdown14 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel15 eqdown14 eqdown15 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel16 eqdown15 eqdown16 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel17 eqdown16 eqdown17 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel18 eqdown17 eqdown18 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel19 eqdown18 eqdown19 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel20 eqdown19 eqdown20 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel21 eqdown20 eqdown21 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel22 eqdown21 eqdown22 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel23 eqdown22 eqdown23 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel24 eqdown23 eqdown24 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel25 eqdown24 eqdown25 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel26 eqdown25 eqdown26 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel27 eqdown26 eqdown27 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel28 eqdown27 eqdown28 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel29 eqdown28 eqdown29 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrel30 eqdown29 eqbottom vss sky130_fd_pr__res_xhigh_po_1p41 l=135
* the midpoint switch carries only the correction current and opens first, so its
* rising resistance never unbalances the string; the foot switch then stops the string
xsm midpoint enable vdiv vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the switch's junction on vdiv leaks towards vss; an off pfet drain from ve1 mirrors
* it, since each picoamp moves vdiv by 0.8 mv at slow 0 c
xsd vdiv ve1 ve1 ve1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* foot switch, 1/0.5 drops well under a millivolt at the string's 59 na
xsb eqbottom enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer, about 290 us at slow, 170 us at tt, 115 us at fast
* ten long pfets from vdd charge 10 pf and then carry nothing
xmt1 timer1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2 timer2 vss timer1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3 timer3 vss timer2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt4 timer4 vss timer3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt5 timer5 vss timer4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt6 timer6 vss timer5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt7 timer7 vss timer6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt8 timer8 vss timer7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt9 timer9 vss timer8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt10 timing vss timer9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct timing vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xct2 timing vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* inverter; the stacked pull-down and the cap on enable slow its fall so that the
* switches' channel charge drains through the string
xip enable timing vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 enable timing pulldown1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 pulldown1 timing pulldown2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin3 pulldown2 timing pulldown3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin4 pulldown3 timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce enable vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ve1 rises 7 to 9 mv when the string lets go; this cap sets the share vdiv takes
xcl1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* wire and lower well load estimates
cw1 vdiv vss 20f
cw2 vdiv vss 150f
.ends gm_divider
