load gm_ota_vbe -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] \
        {format %.3fum [expr {round($value * 200) / 200.0}]}]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from level low to level high (0 is locali), centred on x y
# contacts are painted last because metal painted over a contact replaces it
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc via {low high x y} {
    set names {locali metal1 metal2 metal3 metal4}
    set pad {0.145 0.25 0.25 0.3 0.3}
    set contact {viali via1 via2 via3}
    set half_cut {0.085 0.15 0.16 0.2}
    for {set level $low} {$level <= $high} {incr level} {
        set half [lindex $pad $level]
        rect [lindex $names $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [lindex $half_cut $level]
        cut [lindex $contact $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# generated device moved onto its centre x y
proc device {name cell x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

# contact k of a device of nf fingers centred on x
proc contact {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# metal1 over the gate contacts of all fingers, on side +1 (top) or -1 (bottom)
proc gate_bar {type x y w l nf side} {
    set offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set gy [expr {$y + $side * ($w / 2.0 + $offset)}]
    set half [expr {$nf * ($l + 0.29) / 2.0 - 0.225}]
    rect metal1 [expr {$x - $half}] [expr {$gy - 0.115}] [expr {$x + $half}] [expr {$gy + 0.115}]
    return $gy
}

# resistor array of equal segments in one guard ring, ring's left line on x
proc segments {name cell x y l count} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$cell $name l $l nx $count guard 1 viagl 100 viagr 100
    set pitch [expr {$cell eq "res_xhigh_po_1p41" ? 1.89 : 0.83}]
    set first [expr {$cell eq "res_xhigh_po_1p41" ? 1.27 : 0.74}]
    set half [expr {$cell eq "res_xhigh_po_1p41" ? 0.655 : 0.125}]
    set right [expr {$x + 2 * $first + ($count - 1) * $pitch}]
    return [list $x $y $l $pitch $first $half $right]
}

proc pad {array column end} {
    lassign $array x y l pitch first
    list [expr {$x + $first + $column * $pitch}] \
        [expr {$end eq "top" ? $y + $l + 3.645 : $y + 1.645}]
}

# adjacent segments joined on metal1 at one end
proc link {array a end} {
    lassign $array x y l pitch first half
    lassign [pad $array $a $end] xa py
    lassign [pad $array [expr {$a + 1}] $end] xb
    rect metal1 [expr {$xa - $half}] [expr {$py - 0.5}] [expr {$xb + $half}] [expr {$py + 0.5}]
}

# a string over columns first..last, starting at the bottom
proc string_of {array first last} {
    for {set k $first} {$k < $last} {incr k} {
        link $array $k [expr {($k - $first) % 2 ? "bottom" : "top"}]
    }
}

# dummy segment next to a ring line, both ends onto the ring
proc ring_dummy {array column ring} {
    foreach end {bottom top} {
        lassign [pad $array $column $end] x y
        rect metal1 $ring [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    }
}

set tracks [dict create]
proc reach {net y} {
    dict lappend ::tracks $net $y
}

# resistor arrays
set res_y 33.0
set diode_string [segments diode_string res_xhigh_po_1p41 0.5 $res_y 135 10]
set unit_string [segments unit_string res_xhigh_po_1p41 21.22 $res_y 135 18]
set replica_string [segments replica_string res_xhigh_po_0p35 57.06 $res_y 135 10]

# diode unit string, the arrangement of gm_outmirror's degeneration
string_of $diode_string 1 8
ring_dummy $diode_string 0 0.5
ring_dummy $diode_string 9 [lindex $diode_string end]

# bias unit string as the core's, then the output degeneration
string_of $unit_string 1 10
string_of $unit_string 12 16
ring_dummy $unit_string 0 21.22
ring_dummy $unit_string 17 [lindex $unit_string end]
link $unit_string 16 top

# replica degeneration
string_of $replica_string 1 8
ring_dummy $replica_string 0 57.06
ring_dummy $replica_string 9 [lindex $replica_string end]
link $replica_string 8 bottom

# middle dummy of the unit array on vss lines above and below the array
set ring_right [lindex $unit_string end]
lassign [pad $unit_string 11 top] x y
rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 174.2
rect metal1 [expr {$x - 0.25}] 173.8 [expr {$ring_right + 0.2}] 174.2
rect metal1 [expr {$ring_right - 0.2}] 172.0 [expr {$ring_right + 0.2}] 174.2
lassign [pad $unit_string 11 bottom] x y
rect metal1 [expr {$x - 0.25}] 31.8 [expr {$x + 0.25}] $y
rect metal1 [expr {$x - 0.25}] 31.8 [expr {$ring_right + 0.2}] 32.2
rect metal1 [expr {$ring_right - 0.2}] 31.8 [expr {$ring_right + 0.2}] 34.0

# rings joined
foreach {left right} [list [lindex $diode_string end] 21.22 $ring_right 57.06] {
    rect metal1 [expr {$left - 0.2}] 100.0 [expr {$right + 0.2}] 100.6
}

# mirror row: dummy, xmd, xmd, dummy, xmu, dummy
set row_y 22.0
set row_x {4.36 12.08 19.80 30.81 45.11 59.41}
set row_nf {2 2 2 4 4 4}
set row_names {dummy_left xmd_a xmd_b dummy_middle xmu dummy_right}
foreach name $row_names x $row_x nf $row_nf {
    device $name pfet_01v8 $x $row_y w 15 l 3 nf $nf
    if {[string match dummy* $name]} {
        # gate, sources and drains shorted to the vdd ring
        set half [expr {$nf * 3.29 / 2.0 + 0.2}]
        rect metal1 [expr {$x - $half}] [expr {$row_y + 7.0}] [expr {$x + $half}] [expr {$row_y + 8.4}]
    }
}

# vdd ring contacts along the top and the left side
cut viali 1.0 [expr {$row_y + 8.245}] 66.0 [expr {$row_y + 8.415}]
rect metal1 0.9 [expr {$row_y + 8.185}] 66.1 [expr {$row_y + 8.475}]
cut viali 0.415 [expr {$row_y - 7.5}] 0.585 [expr {$row_y + 7.5}]
rect metal1 0.325 [expr {$row_y - 7.56}] 0.675 [expr {$row_y + 7.56}]

# diode unit: sources up to the string, drains onto the gate bar
lassign [lrange $row_x 1 2] xa xb
foreach x [list $xa $xb] {
    foreach k {0 2} { via 1 2 [contact $x 3 2 $k] [expr {$row_y + 6}] }
    rect metal1 [expr {$x - 0.115}] [expr {$row_y - 7.9}] [expr {$x + 0.115}] [expr {$row_y - 7.3}]
}
wire metal2 0.4 [contact $xa 3 2 0] [expr {$row_y + 6}] [contact $xb 3 2 2] [expr {$row_y + 6}]
lassign [pad $diode_string 8 bottom] x y
wire metal2 0.4 $x [expr {$row_y + 6}] $x $y
via 1 2 $x $y
rect metal1 [expr {$xa - 3.065}] [expr {$row_y - 7.935}] [expr {$xb + 3.065}] [expr {$row_y - 7.705}]
lassign [pad $diode_string 1 bottom] x y
rect metal1 [expr {$x - 0.25}] [expr {$row_y + 8.2}] [expr {$x + 0.25}] $y

# bias unit: sources up to the string, drains down
set x [lindex $row_x 4]
foreach k {0 2 4} { via 1 2 [contact $x 3 4 $k] [expr {$row_y + 6}] }
wire metal2 0.4 [contact $x 3 4 0] [expr {$row_y + 6}] [contact $x 3 4 4] [expr {$row_y + 6}]
lassign [pad $unit_string 10 bottom] px py
wire metal2 0.4 $px [expr {$row_y + 6}] $px $py
via 1 2 $px $py
foreach k {1 3} { via 1 2 [contact $x 3 4 $k] [expr {$row_y - 6}] }
wire metal2 0.4 [contact $x 3 4 1] [expr {$row_y - 6}] [contact $x 3 4 3] [expr {$row_y - 6}]
gate_bar pfet $x $row_y 15 3 4 -1
lassign [pad $unit_string 1 bottom] px py
rect metal1 [expr {$px - 0.25}] [expr {$row_y + 8.2}] [expr {$px + 0.25}] $py

# dominant pole capacitors over the arrays, bottom plates on vss
# the generator clamps a side to 30 um unless its own limits are raised
set cap_x 26.5
set cap_y [expr {$res_y + 140.5 - 77.4}]
device capacitors cap_mim_m3_1 $cap_x $cap_y w 50 l 50 nx 1 ny 3 wmax 50 lmax 50

# spine of metal3 tracks between the arrays and the device column
# inn runs alone down the right edge, far from the switching tracks: charge
# coupled onto vdiv drains for milliseconds and moves vref
array set track {vss 69 vdd 71 nbias 72 out 73 pbias 74 drive 75 inp 76 tail 77
    mirror 79 count 80 nsrc 81 hold 82 repsource 83 pd 84 floor 85 limit 86
    sensed 88 sensed_ref 89 limitb 90 inn 122.5}

# metal2 from x y to the net's track
proc stub {net x y} {
    wire metal2 0.3 $::track($net) $y $x $y
    via 2 3 $::track($net) $y
    reach $net $y
}

proc stub1 {net x y} {
    via 1 2 $x $y
    stub $net $x $y
}

# metal1 from a contact to just past a ring line, with a contact on the ring
proc tap {x y ring} {
    set sign [expr {$ring > $x ? 1 : -1}]
    rect metal1 $x [expr {$y - 0.15}] [expr {$ring + $sign * 0.145}] [expr {$y + 0.15}]
    cut viali [expr {$ring - 0.085}] [expr {$y - 0.085}] [expr {$ring + 0.085}] [expr {$y + 0.085}]
}

# metal1 between two terminals on one row, over a ring without touching it
proc strap {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc gate_y {type y w side} {
    expr {$y + $side * ($w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275))}
}

proc ring_y {type y w side} {
    expr {$y + $side * ($w / 2.0 + ($type eq "pfet" ? 0.83 : 0.785))}
}

# via onto a gate bar, moved off the bar away from the contacts
proc gate_via {type x y w side} {
    set gy [gate_y $type $y $w $side]
    set vy [expr {$gy + $side * ($type eq "pfet" ? 0.15 : 0.2)}]
    via 1 2 $x $vy
    return $vy
}

# drain onto its own gate bar
proc diode {type x y w side} {
    set gy [gate_y $type $y $w $side]
    rect metal1 [expr {$x - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.2)}] [expr {$x + 0.115}] $gy
}

# dummy gate onto its ring line
proc tie_gate {type x y w l side} {
    set gy [gate_y $type $y $w $side]
    set ry [ring_y $type $y $w $side]
    set half [expr {$l / 2.0 - 0.25}]
    rect metal1 [expr {$x - $half}] $gy [expr {$x + $half}] [expr {$ry + $side * 0.145}]
    cut viali [expr {$x - $half + 0.2}] [expr {$ry - 0.085}] [expr {$x + $half - 0.2}] [expr {$ry + 0.085}]
}

set column 92.0

# bias diodes, xmn1 and xmn2 as the two fingers of one device
set y 16.5
device xmn12 nfet_01v8 100.86 $y w 2 l 8 nf 2
device xmn3 nfet_01v8 114.435 $y w 2 l 8 nf 1
tap 92.57 $y $column
tap 109.15 $y 109.72
strap 109.15 110.29 $y
gate_bar nfet 100.86 $y 2 8 2 1
gate_bar nfet 114.435 $y 2 8 1 1
rect metal1 100.86 [expr {[gate_y nfet $y 2 1] - 0.115}] 114.435 [expr {[gate_y nfet $y 2 1] + 0.115}]
diode nfet 100.86 $y 2 1
via 0 2 $column 15.2
stub vss $column 15.2
stub nbias 96.0 [gate_via nfet 96.0 $y 2 1]
stub1 pbias 118.58 $y

# tail mirror, pfets in the vdd well
set y 26.0
device xmpd pfet_01v8 96.86 $y w 10 l 4 nf 2
device xmt pfet_01v8 106.58 $y w 10 l 4 nf 2
tap 92.57 $y $column
tap 101.15 $y 101.72
strap 101.15 102.29 $y
tap 110.87 $y 111.44
gate_bar pfet 96.86 $y 10 4 2 1
gate_bar pfet 106.58 $y 10 4 2 1
rect metal1 96.86 [expr {[gate_y pfet $y 10 1] - 0.115}] 106.58 [expr {[gate_y pfet $y 10 1] + 0.115}]
diode pfet 96.86 $y 10 1
via 0 2 $column 23.0
stub vdd $column 23.0
stub1 tail 106.58 25.0
stub pbias 99.0 [gate_via pfet 99.0 $y 10 1]

# small pfets on pbias, in the same well
set y 34.2
device xmfb pfet_01v8 94.715 $y w 1 l 4 nf 1
device xmct pfet_01v8 102.29 $y w 1 l 4 nf 2
device xmsp pfet_01v8 109.865 $y w 1 l 4 nf 1
device xmlp pfet_01v8 114.395 $y w 0.42 l 1 nf 1 topc 0
rect nwell 91.735 31.9 111.705 32.8
rect nwell 112.5 33.0 113.3 35.4
tap 92.57 $y $column
tap 98.0 $y 97.43
tap 106.58 $y 107.15
strap 106.58 107.72 $y
tap 113.75 34.38 113.18
via 1 2 $column $y
stub vdd $column $y
# xmlp's ring onto the row's ring
rect metal1 112.435 34.7 113.325 35.0
foreach x {112.58 113.18} { cut viali [expr {$x - 0.085}] 34.765 [expr {$x + 0.085}] 34.935 }
gate_bar pfet 94.715 $y 1 4 1 1
gate_bar pfet 102.29 $y 1 4 2 1
gate_bar pfet 109.865 $y 1 4 1 1
rect metal1 94.715 [expr {[gate_y pfet $y 1 1] - 0.115}] 109.865 [expr {[gate_y pfet $y 1 1] + 0.115}]
stub pbias 94.0 [gate_via pfet 94.0 $y 1 1]
via 1 2 96.86 $y
wire metal2 0.3 96.86 $y 96.86 32.4
stub floor 96.86 32.4
via 1 3 102.29 $y
wire metal3 0.4 102.29 $y 102.29 40.8
via 1 2 112.01 $y
wire metal2 0.3 112.01 $y 112.01 36.2
stub limitb 112.01 36.2
# xmlp has its gate contact below only, which moves its channel up by 0.18
rect metal1 112.0 33.735 114.875 33.965
via 1 2 115.04 34.45
wire metal2 0.3 115.04 34.45 115.04 36.9
stub limit 115.04 36.9

# limit comparator pair on ctail, dummies at both ends
set y 40.8
foreach name {dummy_ca xmca xmcb dummy_cb} x {94.715 100.145 105.575 111.005} {
    device $name pfet_01v8 $x $y w 4 l 4 nf 1
}
tap 92.57 $y $column
tap 96.86 $y 97.43
tap 102.29 $y 102.86
strap 102.29 103.43 $y
tap 108.86 $y 108.29
tap 113.15 $y 113.72
tie_gate pfet 94.715 $y 4 4 1
tie_gate pfet 111.005 $y 4 4 1
stub nsrc 100.145 [gate_via pfet 100.145 $y 4 -1]
stub repsource 105.575 [gate_via pfet 105.575 $y 4 1]
stub1 sensed 98.0 39.8
stub1 sensed_ref 107.72 41.8
via 1 2 102.86 $y
wire metal2 0.5 102.29 $y 102.86 $y
via 2 3 102.29 $y

# comparator load, discharge and pd switches
set y 46.5
device xmcd nfet_01v8 94.715 $y w 1 l 4 nf 1
device xmcm nfet_01v8 102.29 $y w 1 l 4 nf 2
device xmdis nfet_01v8 108.115 $y w 1 l 0.5 nf 1
device xmpdd nfet_01v8 110.045 $y w 1 l 0.5 nf 1
tap 92.57 $y $column
tap 98.0 $y 97.43
tap 106.58 $y 107.15
tap 110.44 $y 111.01
gate_bar nfet 94.715 $y 1 4 1 1
gate_bar nfet 102.29 $y 1 4 2 1
rect metal1 94.715 [expr {[gate_y nfet $y 1 1] - 0.115}] 102.29 [expr {[gate_y nfet $y 1 1] + 0.115}]
diode nfet 96.86 $y 1 1
via 0 2 $column 45.9
stub vss $column 45.9
stub1 sensed 102.29 $y
stub sensed_ref 95.0 [gate_via nfet 95.0 $y 1 1]
# drive from both switches, up to the output stage
strap 108.51 109.65 $y
via 1 3 109.08 $y
wire metal3 0.4 109.08 $y 109.08 50.725
via 2 3 109.08 50.725
# floor up to the diodes
via 1 3 107.72 $y
wire metal3 0.4 107.72 $y 107.72 55.675
via 2 3 107.72 55.675
# gates up to their stubs
set gy [gate_y nfet $y 1 1]
foreach x {108.115 110.045} top {50.1 48.7} {
    rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] [expr {$top + 0.25}]
    via 1 2 $x $top
}
stub hold 108.115 50.1

# level restore and inverter
foreach name {xmsn xmpdl xmln} x {112.925 115.355 117.785} gates {{topc 1 botc 0} {topc 1 botc 0} {topc 0 botc 1}} {
    device $name nfet_01v8 $x $y w 0.42 l 1 nf 1 {*}$gates
}
tap 112.28 $y 111.71
strap 110.44 112.28 $y
strap 113.57 114.71 $y
tap 116.0 $y 116.57
strap 116.0 117.14 $y
# contacts on one side only move these channels away from them by 0.155
set gy [expr {$y + 0.33}]
foreach x {112.925 115.355} top {48.1 48.7} {
    rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] [expr {$top + 0.25}]
    via 1 2 $x $top
}
stub sensed 112.925 48.1
stub pd 115.355 48.7
# limitb under the row to the inverter gate
rect metal1 114.14 [expr {$y - 0.9}] 117.9 [expr {$y - 0.6}]
rect metal1 117.67 [expr {$y - 0.9}] 117.9 [expr {$y - 0.3}]
rect metal1 113.99 [expr {$y - 0.9}] 114.29 $y
via 1 2 114.14 [expr {$y - 0.75}]
wire metal2 0.3 114.14 [expr {$y - 0.75}] 114.14 44.4
stub limitb 114.14 44.4
# limit out past the ring
strap 118.43 119.65 $y
rect metal1 119.35 $y 119.65 49.65
via 1 2 119.5 49.4
stub limit 119.5 49.4

# output nfet with its replica beside it, and the floor diodes
set y 53.2
device xmrep nfet_01v8 94.715 $y w 0.67 l 4 nf 1
device xmn nfet_01v8 100.845 $y w 4 l 4 nf 1
device xmfl nfet_01v8 112.71 $y w 4 l 4 nf 4
stub drive 100.845 [gate_via nfet 100.845 $y 4 -1]
wire metal2 0.3 100.845 50.725 109.08 50.725
set gy [gate_y nfet $y 0.67 -1]
rect metal1 94.565 50.725 94.865 $gy
via 1 2 94.715 50.725
stub1 out 102.99 51.9
foreach x {104.13 112.71 121.29} { via 1 2 $x 52.6 }
tap 104.13 53.6 103.56
stub vss 121.29 52.6
# vss line on metal3 between the floor diodes' gates and the inn track
via 2 3 121.29 52.6
rect metal3 120.99 49.5 121.59 57.0
via 0 2 $column 52.6
stub1 repsource 92.57 53.3
stub1 nsrc 98.7 54.0
via 1 3 96.86 $y
wire metal3 0.4 96.86 $y 96.86 57.0
via 2 3 96.86 57.0
stub vdd 96.86 57.0
gate_bar nfet 112.71 $y 4 4 4 1
foreach x {108.42 117.0} { diode nfet $x $y 4 1 }
stub floor 110.0 [gate_via nfet 110.0 $y 4 1]

# input pair as a cross-coupled quad in one well on tail, dummies at the row ends
set bottom 66.0
set top 81.66
set quad_x {94.465 101.29 110.01 116.835}
foreach y [list $bottom $top] names {{dummy_pa xmpa1 xmpb1 dummy_pb} {dummy_pc xmpb2 xmpa2 dummy_pd}} {
    foreach name $names x $quad_x nf {1 2 2 1} {
        device $name pfet_01v8 $x $y w 14 l 3.5 nf $nf
    }
    tap 92.57 $y $column
    tap 96.36 $y 96.93
    tap 114.94 $y 114.37
    tap 118.73 $y 119.3
}
foreach y [list $bottom $top] side {-1 1} {
    tie_gate pfet 94.465 $y 14 3.5 $side
    tie_gate pfet 116.835 $y 14 3.5 $side
}
# sources of the lower row on tail
strap 96.36 97.5 $bottom
strap 113.8 114.94 $bottom
tap 105.08 $bottom 105.65
strap 105.08 106.22 $bottom
via 0 2 $column 62.0
stub tail $column 62.0
# series nodes cross between the rows, stackp1 on metal2 and stackn1 on metal3
via 1 2 101.29 $bottom
wire metal2 0.3 101.29 $bottom 101.29 73.83
wire metal2 0.3 101.29 73.83 110.01 73.83
wire metal2 0.3 110.01 73.83 110.01 $top
via 1 2 110.01 $top
via 1 3 110.01 $bottom
wire metal3 0.4 110.01 $bottom 110.01 74.6
wire metal3 0.4 110.01 74.6 101.29 74.6
wire metal3 0.4 101.29 74.6 101.29 $top
via 1 3 101.29 $top
# upper row drains, drive under mirror
foreach x {97.5 105.08} { via 1 2 $x 78.66 }
wire metal2 0.3 97.5 78.66 105.08 78.66
stub drive 97.5 78.66
# the mirror drains join around xmpa2, not over its inn gates: the right one
# goes up past the gate bar onto the load's gate plate
via 1 2 106.22 84.66
stub mirror 106.22 84.66
via 1 2 113.8 87.9
wire metal2 0.3 113.8 87.9 113.8 94.8
wire metal2 0.3 113.8 94.8 113.25 94.8
via 1 2 113.25 94.8
# gates, a on inn and b on inp
foreach x {101.29 110.01} { gate_bar pfet $x $bottom 14 3.5 2 -1 }
foreach x {101.29 110.01} { gate_bar pfet $x $top 14 3.5 2 1 }
# inn rises over its own finger and crosses the pair's lower row, clear of the
# floor diodes' gates below
set vy [gate_via pfet 99.395 $bottom 14 -1]
via 2 3 99.395 $vy
wire metal3 0.4 99.395 $vy 99.395 63.0
wire metal3 0.4 99.395 63.0 $track(inn) 63.0
set vy [gate_via pfet 110.01 $bottom 14 -1]
via 2 3 110.01 $vy
wire metal3 0.6 110.01 $vy 110.01 57.8
via 2 3 110.01 57.8
stub inp 110.01 57.8
stub inp 101.29 [gate_via pfet 101.29 $top 14 1]
set vy [gate_via pfet 110.01 $top 14 1]
via 2 3 110.01 $vy
wire metal3 0.4 110.01 $vy $track(inn) $vy
reach inn $vy

# mirror load: the two stacks interleaved row by row, the count sink above them,
# dummies at both ends
set load_x 104.0
set load_y 92.6
set left [expr {$load_x - 10.145}]
set right [expr {$load_x + 10.145}]
set ring_left [expr {$load_x - 10.715}]
set ring_right [expr {$load_x + 10.715}]
proc row_y {r} { expr {$::load_y + 2.57 * $r} }
set rows {dummy_lb xmla1 xmlb1 xmla2 xmlb2 xmla3 xmlb3 xmla4 xmlb4 xmla5 xmlb5 xmla6 xmlb6 xmrb xmra dummy_lt}
for {set r 0} {$r < 16} {incr r} {
    device [lindex $rows $r] nfet_01v8 $load_x [row_y $r] w 1 l 20 nf 1
}
foreach r {0 15} side {-1 1} {
    tap $left [row_y $r] $ring_left
    tap $right [row_y $r] $ring_right
    tie_gate nfet $load_x [row_y $r] 1 20 $side
}
foreach r {1 2 14} { tap $left [row_y $r] $ring_left }
via 0 2 $ring_left [row_y 0]
stub vss $ring_left [row_y 0]

# stack a links outside the rings on metal1, stack b and the sink on metal2
proc outer_link {side r1 r2} {
    set x [expr {$::load_x + $side * 10.145}]
    set track [expr {$::load_x + $side * 11.2}]
    foreach r [list $r1 $r2] {
        rect metal1 $x [expr {[row_y $r] - 0.15}] [expr {$track + $side * 0.15}] [expr {[row_y $r] + 0.15}]
    }
    wire metal1 0.3 $track [row_y $r1] $track [row_y $r2]
}
proc inner_link {side r1 r2} {
    set x [expr {$::load_x + $side * 10.145}]
    via 1 2 $x [row_y $r1]
    via 1 2 $x [row_y $r2]
    wire metal2 0.3 $x [row_y $r1] $x [row_y $r2]
}
foreach {side r1 r2} {1 1 3 -1 3 5 1 5 7 -1 7 9 1 9 11} { outer_link $side $r1 $r2 }
foreach {side r1 r2} {1 2 4 -1 4 6 1 6 8 -1 8 10 1 10 12 1 13 14} { inner_link $side $r1 $r2 }

# gates, one metal1 plate from xmla1 to xmra, and xmla6 drain onto it
rect metal1 [expr {$load_x - 9.6}] [expr {[row_y 1] - 0.89}] [expr {$load_x + 9.6}] [expr {[row_y 14] + 0.89}]
rect metal1 [expr {$left - 0.115}] [expr {[row_y 11] - 0.3}] [expr {$load_x - 9.5}] [expr {[row_y 11] + 0.3}]
via 1 2 99.0 [expr {[row_y 2] + 1.285}]
stub mirror 99.0 [expr {[row_y 2] + 1.285}]
stub1 drive $left [row_y 12]
stub1 count $left [row_y 13]

# capacitor plates: drive along the bottom, vss along the top, both on metal4
set plate_bottom [expr {$cap_y - 77.4}]
set plate_top [expr {$cap_y + 77.4}]
rect metal4 [expr {$cap_x - 0.99}] 17.2 [expr {$cap_x - 0.47}] $plate_bottom
wire metal4 0.6 [expr {$cap_x - 0.73}] 17.5 $track(drive) 17.5
via 3 4 $track(drive) 17.5
reach drive 17.5
rect metal4 [expr {$cap_x + 25.41}] $plate_top [expr {$cap_x + 25.93}] 174.8
wire metal4 0.6 [expr {$cap_x + 25.67}] 174.5 $track(vss) 174.5
via 3 4 $track(vss) 174.5
reach vss 174.5

# resistor rings to the vss track
rect metal1 65.8 120.0 $track(vss) 120.4
via 1 3 $track(vss) 120.2

# output degeneration and replica string heads to their tracks
lassign [pad $unit_string 12 bottom] x y
via 1 2 $x $y
wire metal2 0.3 $x $y $x 32.5
stub nsrc $x 32.5
lassign [pad $replica_string 1 bottom] x y
via 1 2 $x $y
wire metal2 0.3 $x $y $x 33.5
stub repsource $x 33.5

# channel under the row: vdd, nbias and out across to their tracks
set left_pins [dict create out 12.08 vg [expr {[lindex $row_x 4] - 5.0}] nbias [contact [lindex $row_x 4] 3 4 3]]
set gate_pin_y [expr {$row_y - 7.82 - 0.15}]
via 1 2 [dict get $left_pins out] $gate_pin_y
via 1 2 [dict get $left_pins vg] $gate_pin_y
foreach {net y} {out 1.5 nbias 3.5 vdd 5.5} {
    set x [expr {$net eq "vdd" ? 1.2 : [dict get $left_pins $net]}]
    via 2 3 $x $y
    wire metal3 0.4 $x $y $track($net) $y
    reach $net $y
}
via 1 2 0.5 15.0

# pins along the bottom edge, in the schematic's port order
set pin_top 8.0
set pins [dict create vdd {0.0 2.4 15.0} vss {68.0 70.0 8.0}]
foreach net {inp inn out vg count pd hold limit nbias pbias} {
    if {[dict exists $left_pins $net]} {
        set x [dict get $left_pins $net]
        set y_top [expr {$net eq "nbias" ? $row_y - 6 : $gate_pin_y}]
    } elseif {$net eq "pbias"} {
        # pbias drops from xmn3's drain, so the quiet bias line is inn's neighbour
        set x 118.58
        set y_top 16.5
    } else {
        set x $track($net)
        set y_top $pin_top
        via 2 3 $x $pin_top
        reach $net $pin_top
    }
    dict set pins $net [list [expr {$x - 0.25}] [expr {$x + 0.25}] $y_top]
}
foreach x {68.5 69.5} { via 2 3 $x $pin_top }
reach vss $pin_top
set index 1
foreach net {vdd vss inp inn out vg count pd hold limit nbias pbias} {
    lassign [dict get $pins $net] x1 x2 y_top
    rect metal2 $x1 0 $x2 $y_top
    box [format %.3fum $x1] 0um [format %.3fum $x2] 1.0um
    label $net s metal2
    port make $index
    incr index
}

# tracks
dict for {net ys} $tracks {
    set width [expr {$net eq "vss" ? 2.0 : 0.4}]
    wire metal3 $width $track($net) [tcl::mathfunc::min {*}$ys] $track($net) [tcl::mathfunc::max {*}$ys]
}

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

select top cell
gds write build/layout/gm_ota_vbe.gds
quit -noprompt
