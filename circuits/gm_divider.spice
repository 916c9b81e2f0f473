.subckt gm_divider vdd vss ve1 vdiv count reset pd enable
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
* loads ve1 with a microamp at fast 70 c. Narrow segments keep the string near 15 na,
* so Vref is already within 1 % while it equalises.
xreu1 ve1 equp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu2 equp1 equp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu3 equp2 equp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu4 equp3 equp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu5 equp4 equp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu6 equp5 equp6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu7 equp6 equp7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu8 equp7 equp8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu9 equp8 equp9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu10 equp9 equp10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu11 equp10 equp11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu12 equp11 equp12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu13 equp12 equp13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu14 equp13 equp14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu15 equp14 equp15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu16 equp15 equp16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu17 equp16 equp17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu18 equp17 equp18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu19 equp18 equp19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu20 equp19 equp20 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu21 equp20 equp21 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu22 equp21 equp22 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu23 equp22 equp23 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu24 equp23 equp24 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu25 equp24 equp25 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu26 equp25 equp26 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu27 equp26 equp27 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu28 equp27 equp28 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu29 equp28 equp29 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xreu30 equp29 midpoint vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel1 midpoint eqdown1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel2 eqdown1 eqdown2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel3 eqdown2 eqdown3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel4 eqdown3 eqdown4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel5 eqdown4 eqdown5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel6 eqdown5 eqdown6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel7 eqdown6 eqdown7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel8 eqdown7 eqdown8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel9 eqdown8 eqdown9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel10 eqdown9 eqdown10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel11 eqdown10 eqdown11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel12 eqdown11 eqdown12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel13 eqdown12 eqdown13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel14 eqdown13 eqdown14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel15 eqdown14 eqdown15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel16 eqdown15 eqdown16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel17 eqdown16 eqdown17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel18 eqdown17 eqdown18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel19 eqdown18 eqdown19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel20 eqdown19 eqdown20 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel21 eqdown20 eqdown21 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel22 eqdown21 eqdown22 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel23 eqdown22 eqdown23 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel24 eqdown23 eqdown24 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel25 eqdown24 eqdown25 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel26 eqdown25 eqdown26 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel27 eqdown26 eqdown27 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel28 eqdown27 eqdown28 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel29 eqdown28 eqdown29 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrel30 eqdown29 eqbottom vss sky130_fd_pr__res_xhigh_po_0p35 l=135
* the midpoint switch carries only the correction current and opens first, so its
* rising resistance never unbalances the string; the foot switch then stops the string.
* l=0.5 halves the channel charge it leaves on vdiv as it opens: at l=1 that charge left
* vdiv 0.88 mv low at sf, 1.98 v and 0 c, to drain over milliseconds

xsm midpoint enable vdiv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the switch's junction on vdiv leaks towards vss; an off pfet drain from ve1 mirrors
* it, since each picoamp moves vdiv by 0.8 mv at slow 0 c
xsd vdiv ve1 ve1 ve1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* foot switch, 1/0.5 drops well under a millivolt at the string's 15 na
xsb eqbottom enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer
* It charges from a copy of the current in the vdiv side of the vbe amplifier's
* pair, which flows only once that amplifier regulates. pd empties it, and so does
* the hold after a collapse of the core current or with the vbe loop at its limit. A timer that ran from the supply ramp ran out on a
* 10 ms ramp while the vbe amplifier was still at its limit, and never re-armed.
* the switch stops the copy, about 60 na, once the equaliser has let go
xmte mirrored enable count vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd mirrored mirrored vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc timing mirrored vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The leak holds the timer under the inverter's threshold while the amplifier is
* still at its limit on a slow ramp, where the copy is a few na, and it stops with
* the copy so that the timer holds once it has run out.
xrt1 timing leak1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt2 leak1 leak2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt3 leak2 leak3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt4 leak3 leak4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt5 leak4 leak5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt6 leak5 leak6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt7 leak6 leak7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt8 leak7 leak8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt9 leak8 leak9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt10 leak9 leak10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt11 leak10 leak11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt12 leak11 leak12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt13 leak12 leak13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt14 leak13 leak14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt15 leak14 leak15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt16 leak15 leak16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt17 leak16 leak17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt18 leak17 leak18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt19 leak18 leak19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt20 leak19 leak20 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt21 leak20 leak21 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt22 leak21 leak22 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt23 leak22 leak23 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt24 leak23 leak24 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt25 leak24 leak25 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt26 leak25 leak26 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt27 leak26 leak27 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt28 leak27 leak28 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt29 leak28 leak29 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt30 leak29 leak30 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt31 leak30 leak31 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt32 leak31 leak32 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrt33 leak32 leakfoot vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xmtl leakfoot enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, so that the run-out timer is a latch and the operating point has one state
xmtk timing enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset, fast enough to empty the timer against the keeper within the hold
xmr timing reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp timing pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct timing vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xct2 timing vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* inverter; the stacked pull-down and the cap on enable slow its fall so that the
* switches' channel charge drains through the string. With the shorter midpoint switch
* alone, the share of ve1's step left vdiv 0.93 mv high at sf_cold and 70 c; six in the
* stack and 30 by 30 of mim bring it to 0.59 mv.
xip enable timing vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin1 enable timing pulldown1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 pulldown1 timing pulldown2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin3 pulldown2 timing pulldown3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin4 pulldown3 timing pulldown4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin5 pulldown4 timing pulldown5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin6 pulldown5 timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce enable vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ve1 rises about 2 mv when the string lets go; this cap sets the share vdiv takes
xcl1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.ends gm_divider
