units microns
snap internal

# leaves, each with its ports on metal2 at one edge of its outline, top or bottom
set nets {
    gm_core      {vdd vdd vss vss vg vg ve1 ve1 vr1 vr1 e2 e2 iptat vref}
    gm_ota_err   {vdd vdd vss vss inp vr1 inn ve1 out vg vg vg}
    gm_outmirror {vdd vdd vss vss vg2 vg2 vr2 vr2 vref vref vr1 vr1 e2 e2}
    gm_ota_vbe   {vdd vdd vss vss inp vr2 inn vdiv out vg2 vg vg count count pd pd hold hold
                  limit limit nbias nbias pbias pbias}
    gm_divider   {vdd vdd vss vss ve1 ve1 vdiv vdiv count count reset hold pd pd enable enable}
    gm_startup   {vdd vdd vss vss pd pd vg vg kick kick}
    gm_load      {vref vref vss vss}
    gm_control   {vdd vdd vss vss pd pd kick kick limit limit vg vg vg2 vg2 hold hold}
    gm_ready     {vdd vdd vss vss pd pd kick kick hold hold limit limit enable enable vg vg
                  ve1 ve1 nbias nbias pbias pbias ready ready}
}

# rows on either side of the channel, each leaf turned so that its pins face it
set upper_row {gm_startup gm_control gm_core gm_outmirror gm_divider gm_ota_vbe}
set lower_row {gm_ota_err gm_load gm_ready}
set gap 4.0

# channel tracks from the top down, net and width
# vdiv and vref each run between vss shields
set tracks {
    vdd 3.0 pd 0.5 kick 0.5 hold 0.5 limit 0.5 enable 0.5 count 0.5 ready 0.5
    nbias 0.5 pbias 0.5 vg2 0.5 vr2 0.5 vg 0.5 vr1 0.5 e2 0.5 ve1 0.5
    shield_upper 0.5 vdiv 0.5 shield_lower 0.5 vref 0.5 vss 3.0
}
set spacing 0.7
set band 2.0
set ports {vdd vss pd vref ready}

foreach cell [dict keys $nets] {
    gds read build/layout/$cell.gds
}

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
    paint $layer
}

# the cuts go in last, since metal painted over a cut replaces it
set cuts {}
proc via {type x y} {
    set layers [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    lappend ::cuts [list $type $x $y]
}

# one cut for a signal pin, a row of them across a supply pin
proc vias {type x width y} {
    set count [expr {max(1, int(($width - 0.2) / 0.8))}]
    set span [expr {0.4 * ($count - 1) + 0.3}]
    foreach layer [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $type] {
        rect $layer [expr {$x - $span}] [expr {$y - 0.3}] [expr {$x + $span}] [expr {$y + 0.3}]
    }
    for {set k 0} {$k < $count} {incr k} {
        via $type [expr {$x + 0.8 * ($k - ($count - 1) / 2.0)}] $y
    }
}

# outline and edge pins of each leaf, in its own coordinates
foreach cell [dict keys $nets] {
    load $cell
    select top cell
    set outline($cell) [box values]
    foreach {port net} [dict get $nets $cell] {
        box -9999um -9999um -9999um -9999um
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        if {$x1 == -9999} {
            error "gm_top: $cell has no label $port"
        }
        set width [expr {max($x2 - $x1, 0.5)}]
        lappend pins($cell) [list $net [expr {($x1 + $x2) / 2.0}] $width]
        lappend edges($cell) [expr {abs($y1 - [lindex $outline($cell) 1]) < 0.01 ? "bottom" :
            abs($y2 - [lindex $outline($cell) 3]) < 0.01 ? "top" : "inside"}]
    }
    set edge($cell) [lindex $edges($cell) 0]
    if {$edge($cell) eq "inside" || [llength [lsort -unique $edges($cell)]] > 1} {
        error "gm_top: the pins of $cell are not all on its top or its bottom edge"
    }
}

# track heights, the channel running from the top of the lower row up to the upper row
set floor 0.0
foreach cell $lower_row {
    lassign $outline($cell) x1 y1 x2 y2
    set floor [expr {max($floor, $y2 - $y1)}]
}
set height [expr {$floor + 2 * $band - $spacing}]
foreach {net width} $tracks {
    set height [expr {$height + $width + $spacing}]
}
set y [expr {$height - $band + $spacing}]
foreach {net width} $tracks {
    set y [expr {$y - $spacing - $width / 2.0}]
    set track($net) $y
    set track_width($net) $width
    set y [expr {$y - $width / 2.0}]
}

# placement and the drops from each pin to its track
load gm_top -silent
set right 0.0
set reach {}
foreach row [list $upper_row $lower_row] side {upper lower} {
    set x 0.0
    foreach cell $row {
        lassign $outline($cell) x1 y1 x2 y2
        set y [expr {$side eq "upper" ? $height : $floor + $y1 - $y2}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        if {($side eq "upper") == ($edge($cell) eq "bottom")} {
            getcell $cell
        } else {
            getcell $cell v
        }
        identify [string map {gm_ x} $cell]
        foreach pin $pins($cell) {
            lassign $pin net center width
            set px [expr {$x + $center - $x1}]
            set ty $track($net)
            if {$side eq "lower"} {
                rect metal2 [expr {$px - $width / 2.0}] $floor [expr {$px + $width / 2.0}] [expr {$floor + 1.0}]
                vias via2 $px $width [expr {$floor + 0.7}]
                vias via3 $px $width [expr {$floor + 0.7}]
                rect metal4 [expr {$px - $width / 2.0}] [expr {$floor + 0.4}] [expr {$px + $width / 2.0}] $ty
                vias via3 $px $width $ty
            } else {
                rect metal2 [expr {$px - $width / 2.0}] $height [expr {$px + $width / 2.0}] $ty
                vias via2 $px $width $ty
            }
            dict lappend reach $net [expr {$px - max($width / 2.0, 0.3)}] [expr {$px + max($width / 2.0, 0.3)}]
        }
        set x [expr {$x + $x2 - $x1 + $::gap}]
    }
    set right [expr {max($right, $x - $gap)}]
}

# tracks, the block's own ports reaching the left edge
foreach net $ports {
    dict lappend reach $net 0.0
}
set shield_end [expr {$right + 2.0}]
foreach net {shield_upper shield_lower vss} {
    dict lappend reach $net 0.0 $shield_end
}
foreach {net width} $tracks {
    set ends [dict get $reach $net]
    set half [expr {$width / 2.0}]
    rect metal3 [tcl::mathfunc::min {*}$ends] [expr {$track($net) - $half}] \
        [tcl::mathfunc::max {*}$ends] [expr {$track($net) + $half}]
}

# shields tied to vss beyond the last leaf
set tie_x [expr {$shield_end - 0.5}]
rect metal2 [expr {$tie_x - 0.3}] [expr {$track(vss) - 1.0}] [expr {$tie_x + 0.3}] $track(shield_upper)
foreach net {shield_upper shield_lower vss} {
    via via2 $tie_x $track($net)
}

foreach cut $cuts {
    lassign $cut type x y
    rect $type [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# block ports on metal3 at the left edge
foreach net $ports {
    set half [expr {$track_width($net) / 2.0}]
    rect metal3 0.0 [expr {$track($net) - $half}] 1.0 [expr {$track($net) + $half}]
    label $net w metal3
    port make
}

select top cell
gds write build/layout/gm_top.gds
lef write build/layout/gm_top.lef -hide
quit -noprompt
