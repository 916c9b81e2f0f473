.subckt gm_ota_vbe vdd vss inp inn out vg count pd hold limit nbias pbias
* equal-segment resistor strings typed out by circuits/strings.py

* bias leg from vg
* project unit on 2 meg of ten segments, about 96 na
xru1 vdd unit1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru2 unit1 unit2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru3 unit2 unit3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru4 unit3 unit4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru5 unit4 unit5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru6 unit5 unit6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru7 unit6 unit7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru8 unit7 unit8 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru9 unit8 unit9 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xru10 unit9 unitsource vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmu nbias vg unitsource vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
* two nfet diodes against one mirror halve the unit current, 2/8 for a vgs near 0.5 v
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet diode and tail, 20/4 so the tail stays saturated near 0.1 v of vsd
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* two 28 x 3.5 pieces each, 196 um2 for about 0.7 mv of offset. w/l 4 keeps the
* vsg low, so the tail has room to stay saturated at slow 0 c.
* wells on the tail, so no body effect squeezes the tail and the gate
* capacitance follows the inputs
* inp is on the drive side: drive falls as inp rises, and vg2 rises after the
* inverting output stage
xmpa1 stackp1 inn tail tail sky130_fd_pr__pfet_01v8 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmpa2 mirror inn stackp1 tail sky130_fd_pr__pfet_01v8 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmpb1 stackn1 inp tail tail sky130_fd_pr__pfet_01v8 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmpb2 drive inp stackn1 tail sky130_fd_pr__pfet_01v8 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* mirror load
* six 1 x 20 pieces each: low gm/id so the load adds little offset
xmla1 loadp1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla2 loadp2 mirror loadp1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla3 loadp3 mirror loadp2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla4 loadp4 mirror loadp3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla5 loadp5 mirror loadp4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmla6 mirror mirror loadp5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb1 loadn1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb2 loadn2 mirror loadn1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb3 loadn3 mirror loadn2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb4 loadn4 mirror loadn3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb5 loadn5 mirror loadn4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb6 drive mirror loadn5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* count sinks about three times the current of the vdiv side of the pair, which
* flows only while the loop regulates; it times the divider's equaliser
xmra countstack mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb count mirror countstack vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, 15 pf on drive
* 10 pf let drive slew at about 5 mv/us, and the ctat current overshot by a fifth
* after a start, ahead of vg2 and vr2; 20 pf took the start past 500 us at slow
xco1 drive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xco2 drive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xco3 drive vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output stage
* The pair drives an nfet into a diode unit at vg2, so the amplifier's own output
* stays at a fixed voltage above vss while vg2 follows the supply. Driving vg2
* directly needed an input error of 3.5 mv for each volt on the supply.
* 1 meg of degeneration halves the stage gain and leaves 0.2 v of vds at slow 0 c;
* 4/4 puts its vgs near 0.55 v
xmn out drive nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn1 nsrc nstring1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrn2 nstring1 nstring2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrn3 nstring2 nstring3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrn4 nstring3 nstring4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrn5 nstring4 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=135
* diode unit, the same pfet and 1.6 meg of degeneration as m4 and m5
xrd1 vdd dstring1 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd2 dstring1 dstring2 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd3 dstring2 dstring3 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd4 dstring3 dstring4 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd5 dstring4 dstring5 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd6 dstring5 dstring6 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd7 dstring6 dstring7 vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xrd8 dstring7 dsource vss sky130_fd_pr__res_xhigh_po_1p41 l=135
xmd out out dsource vdd sky130_fd_pr__pfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* drive discharge
* While hold is high drive is pulled to floor, a diode four times the output nfet's
* width that also takes the pair's pull-up, so the stage restarts from part of its
* current. From vss drive slewed through 0.45 v before the output nfet conducted at
* all. l=0.5 keeps the switches' leakage off drive at fast 70 c.
xmdis drive hold floor vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfl1 floor floor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfl2 floor floor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfl3 floor floor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfl4 floor floor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floor's own bias, a twentieth of the amplifier's bias diode
xmfb floor pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd switch: drive to vss, so the output nfet stops while pd holds vg2 at vdd
xmpdd drive pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* limit detector
* A sixth-scale replica of the output nfet, its drain on vdd, sits where the output
* nfet would be if vg2 still had room. Its source runs above nsrc only once the
* output nfet has left saturation, which is the loop at its limit and never a slewing
* vg2, so the detector needs no level of its own.
xmrep vdd drive repsource vss sky130_fd_pr__nfet_01v8 w=0.67 l=4 ad=0.19 as=0.19 pd=2.68 ps=2.68
xrr1 repsource repstring1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr2 repstring1 repstring2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr3 repstring2 repstring3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr4 repstring3 repstring4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr5 repstring4 repstring5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr6 repstring5 repstring6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr7 repstring6 repstring7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135
xrr8 repstring7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135
* comparator on nsrc and repsource; tail a tenth of the amplifier's, and a 4/4 pair,
* 16 um2 a side for about 1.5 mv of offset against the 25 mv that the load sets
xmct ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca sensed nsrc ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb sensed_ref repsource ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the 2:1 load wants nsrc about 25 mv under repsource before sensed rises, and holds
* sensed low while both sides carry nothing
xmcd sensed_ref sensed_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm1 sensed sensed_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm2 sensed sensed_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level restore against a bias copy, then an inverter
xmsn limitb sensed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp limitb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdl limitb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlp limit limitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmln limit limitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gm_ota_vbe
