units microns
snap internal
load gm_outmirror

set pitch 1.89
set unit 7.72
set rail 22.5

proc rect {layer x1 y1 x2 y2} {
    set xs [lsort -real [list $x1 $x2]]
    set ys [lsort -real [list $y1 $y2]]
    box {*}[lmap v [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] \
        {format %.3fum [expr {round($v * 200) / 200.0}]}]
    paint $layer
}

proc via {cut x y} {
    if {$cut eq "via1"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# resistor array of equal segments in one guard ring
proc segments {name x y l count} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name l $l nx $count \
        guard 1 viagl 100 viagr 100
    return [list $x $y $l [expr {$x + ($count - 1) * $::pitch + 2.54}]]
}

proc pad {array column end} {
    lassign $array x y l
    set px [expr {$x + 1.27 + $column * $::pitch}]
    set py [expr {$end eq "top" ? $y + $l + 3.6425 : $y + 1.6475}]
    return [list $px $py]
}

proc stub {array column end track} {
    lassign [pad $array $column $end] x y
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track
    via via1 $x $track
    return $x
}

proc jumper {array a b end track} {
    lassign [pad $array $a $end] xa y
    lassign [pad $array $b $end] xb
    if {$b - $a == 1} {
        rect metal1 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]
        return
    }
    stub $array $a $end $track
    stub $array $b $end $track
    rect metal2 [expr {$xa - 0.25}] [expr {$track - 0.2}] [expr {$xb + 0.25}] [expr {$track + 0.2}]
}

# segments in column order, entering each odd one from the bottom
proc string_of {array pattern letter top bottom} {
    set columns {}
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        if {[string index $pattern $i] eq $letter} {lappend columns [expr {$i + 1}]}
    }
    for {set j 0} {$j < [llength $columns] - 1} {incr j} {
        if {$j % 2 == 0} {
            jumper $array [lindex $columns $j] [lindex $columns $j+1] top $top
        } else {
            jumper $array [lindex $columns $j] [lindex $columns $j+1] bottom $bottom
        }
    }
    return $columns
}

# bottom and top routing tracks
set bottom_vss [expr {$rail - 1.2}]
set bottom_1 [expr {$rail - 2.1}]
set bottom_2 [expr {$rail - 3.0}]
set bottom_3 [expr {$rail - 3.9}]
set drop [expr {$rail - 4.8}]
set top_vss [expr {$rail + 141.6}]
set top_1 [expr {$rail + 142.5}]
set top_2 [expr {$rail + 143.4}]
set top_3 [expr {$rail + 144.3}]

# mirror row: dummy, m4, m5, m5, m4, dummy
set row {dummy m4 m5 m5 m4 dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$k * $unit}]
    box ${x}um 0um ${x}um 0um
    set extra {}
    if {$k == 0} {set extra {viagl 100}}
    if {$k == 5} {set extra {viagr 100}}
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 unit$k w 15 l 3 nf 2 {*}$extra
}

# mirror buses
set bus_y [dict create vdd 2.0 m4source 5.0 m5source 7.5 vr2 10.0 vref 12.5]
dict for {net y} $bus_y {
    rect metal2 -0.25 [expr {$y - 0.25}] [expr {6 * $unit + 0.25}] [expr {$y + 0.25}]
}
via via1 0 2.0
via via1 [expr {6 * $unit}] 2.0
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$k * $unit}]
    set kind [lindex $row $k]
    lassign [dict get {dummy {vdd vdd} m4 {m4source vr2} m5 {m5source vref}} $kind] source drain
    set source [dict get $bus_y $source]
    set drain [dict get $bus_y $drain]
    via via1 [expr {$x + 0.57}] $source
    via via1 [expr {$x + 7.15}] $source
    via via1 [expr {$x + 3.86}] $drain
    # dummy gates tied to their sources
    if {$kind eq "dummy"} {
        rect metal1 [expr {$x + 0.455}] 15.6 [expr {$x + 0.9}] 16.265
        rect metal1 [expr {$x + 6.82}] 15.6 [expr {$x + 7.265}] 16.265
    }
}

# gate bar over the top gate contacts
rect metal1 8.455 16.035 37.885 16.265

# degeneration strings, m4 on A and m5 on B
set degeneration [segments degeneration 5.8 $rail 135 18]
set pattern ABBAABBAABBAABBA
set a [string_of $degeneration $pattern A $top_1 $bottom_1]
set b [string_of $degeneration $pattern B $top_1 $bottom_1]
jumper $degeneration [lindex $a 0] [lindex $b 0] bottom $drop
foreach {column net} [list [lindex $a 0] vdd [lindex $a end] m4source [lindex $b end] m5source] {
    set bus [dict get $bus_y $net]
    set x [stub $degeneration $column bottom $drop]
    via via2 $x $drop
    rect metal3 [expr {$x - 0.2}] $drop [expr {$x + 0.2}] $bus
    via via2 $x $bus
}

# ratio array
# r1 sits in mirrored pairs and r3 is the mirror image of r2, so all three
# centre on the middle dummy, which is there because thirteen segments
# cannot share the centre of an even count
set ratio [segments ratio 41.64 $rail 135 35]
set pattern 2312332312321232d3231323123223123
set r1 [string_of $ratio $pattern 1 $top_1 $bottom_1]
set r2 [string_of $ratio $pattern 2 $top_2 $bottom_2]
set r3 [string_of $ratio $pattern 3 $top_3 $bottom_3]

# end dummies onto their rings
foreach {array column} [list $degeneration 0 $degeneration 17 $ratio 0 $ratio 34] {
    lassign $array left y l right
    set ring [expr {$column == 0 ? $left : $right}]
    foreach end {bottom top} {
        lassign [pad $array $column $end] x y
        rect metal1 $ring [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    }
}

# centre dummy and ring on vss tracks
set ring_left [lindex $ratio 0]
foreach {end track from} [list top $top_vss [expr {$rail + 130}] bottom $bottom_vss [expr {$rail + 10}]] {
    set x [stub $ratio 17 $end $track]
    rect metal1 [expr {$ring_left - 0.2}] $from [expr {$ring_left + 0.2}] $track
    via via1 $ring_left $track
    rect metal2 [expr {$ring_left - 0.25}] [expr {$track - 0.2}] [expr {$x + 0.25}] [expr {$track + 0.2}]
}
rect metal1 [lindex $degeneration 3] [expr {$rail + 70}] $ring_left [expr {$rail + 70.6}]

# r2 and r3 heads down to the mirror drains
foreach {column track x net} [list [lindex $r2 0] $bottom_2 43.0 vr2 [lindex $r3 0] $bottom_3 44.5 vref] {
    set bus [dict get $bus_y $net]
    set head [stub $ratio $column bottom $track]
    rect metal2 [expr {$x - 0.25}] [expr {$track - 0.2}] [expr {$head + 0.25}] [expr {$track + 0.2}]
    via via2 $x $track
    rect metal3 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $bus
    via via2 $x $bus
}

# fractional segments beside the array, tops level with the array
set fraction_x [expr {[lindex $ratio 3] + 0.17 + 1.0}]
foreach {name l tail track bridge} [list fraction2 83.3 [lindex $r2 end] $top_2 100 fraction3 36.59 [lindex $r3 end] $top_3 120] {
    set fraction [segments $name $fraction_x [expr {$rail + 135 - $l}] $l 1]
    set x [stub $fraction 0 top $track]
    set tail_x [stub $ratio $tail top $track]
    rect metal2 [expr {$tail_x - 0.25}] [expr {$track - 0.2}] [expr {$x + 0.25}] [expr {$track + 0.2}]
    lassign [pad $fraction 0 bottom] px py
    rect metal1 $px [expr {$py - 0.5}] [lindex $fraction 3] [expr {$py + 0.5}]
    rect metal1 [expr {$fraction_x - 1.17}] [expr {$rail + $bridge}] $fraction_x [expr {$rail + $bridge + 0.6}]
    set fraction_x [expr {$fraction_x + 2.71 + 1.0}]
}

# ports on metal2 at the bottom edge, where the block's channel meets them
# each comes down on metal3 across the mirror buses and the string tracks
set pin_bottom -0.8
proc drop {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] $y
    via via2 $x -0.3
    rect metal2 [expr {$x - 0.25}] $::pin_bottom [expr {$x + 0.25}] -0.3
}
lassign [pad $ratio [lindex $r1 0] bottom] vr1_x vr1_y
lassign [pad $ratio [lindex $r1 end] bottom] e2_x e2_y
foreach {x y} [list $vr1_x $vr1_y $e2_x $e2_y] {
    rect metal1 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via via1 $x $y
    drop $x $y
}
rect metal1 19.8 16.035 20.2 16.95
via via1 20.0 16.7
drop 20.0 16.7
via via2 $ring_left $bottom_vss
drop $ring_left $bottom_vss
rect metal2 2.75 $pin_bottom 3.25 2.0
foreach {net x} {vr2 51.5 vref 54.0} {
    set bus [dict get $bus_y $net]
    rect metal2 [expr {6 * $unit}] [expr {$bus - 0.25}] [expr {$x + 0.25}] [expr {$bus + 0.25}]
    rect metal2 [expr {$x - 0.25}] $pin_bottom [expr {$x + 0.25}] $bus
}
foreach {name x} [list vdd 3.0 vss $ring_left vg2 20.0 vr2 51.5 vref 54.0 vr1 $vr1_x e2 $e2_x] {
    rect metal2 [expr {$x - 0.25}] $pin_bottom [expr {$x + 0.25}] [expr {$pin_bottom + 0.5}]
    label $name s metal2
    port make
}

select top cell
gds write build/layout/gm_outmirror.gds
quit -noprompt
