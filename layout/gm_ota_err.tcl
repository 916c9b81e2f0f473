load gm_ota_err -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal$low to metal$high, centred on x y
# the cuts are painted last because metal painted over a cut replaces it
set cuts {}
proc via {low high x y} {
    set pad {0 0.25 0.25 0.3}
    for {set level $low} {$level <= $high} {incr level} {
        set half [lindex $pad $level]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        lappend ::cuts [list via$level [expr {$level == 1 ? 0.15 : 0.16}] $x $y]
    }
}

# one finger centred on x y
proc device {name type x y w l} {
    set corner [format "%.3fum %.3fum" [expr {$x - $l / 2.0 - 0.715}] \
        [expr {$y - $w / 2.0 - ($type eq "pfet_01v8" ? 0.83 : 0.785)}]]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1
}

# local interconnect to the guard ring from the left or right diffusion or the gate
proc tie {x y w l sides} {
    foreach side $sides {
        if {$side eq "gate"} {
            rect locali [expr {$x - 0.5}] [expr {$y + $w / 2.0 + 0.25}] [expr {$x + 0.5}] [expr {$y + $w / 2.0 + 0.8}]
        } else {
            set sign [expr {$side eq "left" ? -1 : 1}]
            rect locali [expr {$x + $sign * ($l / 2.0 + 0.06)}] [expr {$y - 0.5}] \
                [expr {$x + $sign * ($l / 2.0 + 0.80)}] [expr {$y + 0.5}]
        }
    }
}

# metal1 contact onto a vertical guard ring line centred on x
proc tap {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 1}] [expr {$x + 0.085}] [expr {$y + 1}]
    rect metal1 [expr {$x - 0.175}] [expr {$y - 1.06}] [expr {$x + 0.175}] [expr {$y + 1.06}]
}

# bias resistor string, rotated to run along x
set left 1.65
set right 138.64
set pad_y [lmap segment {0 1 2 3 4 5 6 7 8 9 10 11} {expr {1.27 + 1.89 * $segment}}]
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 rbias l 135 nx 12
select cell rbias
rotate 90
select clear

# segments 0 and 11 are dummies tied to the guard ring
foreach x [list $left $right] {
    rect metal1 [expr {$x - 1.05}] -0.145 [expr {$x + 1.05}] [lindex $pad_y 0]
    rect viali [expr {$x - 0.95}] -0.085 [expr {$x + 0.95}] 0.085
    rect metal1 [expr {$x - 1.05}] [lindex $pad_y 11] [expr {$x + 1.05}] 23.475
    rect viali [expr {$x - 0.95}] 23.245 [expr {$x + 0.95}] 23.415
}

# series links, alternating ends so both string ends land on the left
for {set segment 1} {$segment < 10} {incr segment} {
    set x [expr {$segment % 2 ? $right : $left}]
    rect metal1 [expr {$x - 1.05}] [lindex $pad_y $segment] [expr {$x + 1.05}] [lindex $pad_y $segment+1]
}

# bias unit
set unit_x 7.15
set unit_y 34.33
box 0um 26um 0um 26um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xmb w 15 l 3 nf 4
rect metal1 [expr {$unit_x - 6.415}] [expr {$unit_y + 7.705}] [expr {$unit_x + 6.415}] [expr {$unit_y + 7.935}]
foreach offset {-6.58 0 6.58} { via 1 2 [expr {$unit_x + $offset}] [expr {$unit_y - 4}] }
foreach offset {-3.29 3.29} { via 1 2 [expr {$unit_x + $offset}] [expr {$unit_y + 4}] }
wire metal2 0.3 [expr {$unit_x - 6.58}] [expr {$unit_y - 4}] [expr {$unit_x + 6.58}] [expr {$unit_y - 4}]
wire metal2 0.3 $left [expr {$unit_y - 4}] $left [lindex $pad_y 10]
via 1 2 $left [lindex $pad_y 10]

# tail between the two bias diode fingers, dummies at both ends
set tail_x {22.715 32.145 41.575 51.005 60.435}
set tail_y 28.785
set gate_y [expr {$tail_y + 2.275}]
foreach name {dt0 xmb1 xmt xmb2 dt4} x $tail_x side {{left right gate} left left left {left right gate}} {
    device $name nfet_01v8 $x $tail_y 4 8
    tie $x $tail_y 4 8 $side
}
rect metal1 [expr {[lindex $tail_x 1] - 3.98}] [expr {$gate_y - 0.115}] [expr {[lindex $tail_x 3] + 4.33}] [expr {$gate_y + 0.115}]
foreach k {1 3} {
    set x [lindex $tail_x $k]
    rect metal1 [expr {$x + 4.03}] [expr {$tail_y + 1.5}] [expr {$x + 4.33}] [expr {$gate_y + 0.115}]
}

# bias from the unit's drains to the diode gates
wire metal2 0.3 [expr {$unit_x - 3.29}] [expr {$unit_y + 4}] 18.5 [expr {$unit_y + 4}]
wire metal2 0.3 18.5 [expr {$unit_y + 4}] 18.5 $gate_y
wire metal2 0.3 18.5 $gate_y [lindex $tail_x 1] $gate_y
via 1 2 [lindex $tail_x 1] $gate_y

# input pair as a cross-coupled quad, dummies at the row ends
set pair_x {40.715 62.145 83.575 105.005}
set pair_bottom 39.285
set pair_top 45.855
foreach y [list $pair_bottom $pair_top] names {{dp0 xmi1a xmi2a dp3} {dq0 xmi2b xmi1b dq3}} {
    foreach name $names x $pair_x {
        device $name nfet_01v8 $x $y 5 20
    }
    foreach k {0 3} { tie [lindex $pair_x $k] $y 5 20 {left right gate} }
}

# net trunks on metal3
array set trunk {vdd 16.5 inp 60 inn 86 d1 101.5 out 103.5 vss 120}

# sources on tail, joined across the rows
foreach k {1 2} {
    set x [lindex $pair_x $k]
    rect metal1 [expr {$x - 10.31}] [expr {$pair_bottom + 1.5}] [expr {$x - 10.13}] [expr {$pair_top - 1.5}]
    via 1 2 [expr {$x - 10.145}] [expr {$pair_bottom - 1.2}]
}
set tail_drain [expr {[lindex $tail_x 2] + 4.145}]
via 1 2 $tail_drain $tail_y
wire metal2 0.3 $tail_drain $tail_y $tail_drain [expr {$pair_bottom - 1.2}]
wire metal2 0.3 $tail_drain [expr {$pair_bottom - 1.2}] [expr {[lindex $pair_x 2] - 10.145}] [expr {$pair_bottom - 1.2}]

# drains, d1 and out swap columns between the rows
set inner [expr {[lindex $pair_x 1] + 10.145}]
set outer [expr {[lindex $pair_x 2] + 10.145}]
foreach net {d1 out d1 out} x [list $inner $outer $outer $inner] \
        y [list $pair_bottom [expr {$pair_bottom + 1.2}] $pair_top [expr {$pair_top - 1.2}]] {
    via 1 2 $x $y
    wire metal2 0.3 $x $y $trunk($net) $y
    via 2 3 $trunk($net) $y
}

# gates, a on inp and b on inn
set gate_bottom [expr {$pair_bottom - 2.775}]
set gate_top [expr {$pair_top + 2.775}]
via 1 3 $trunk(inp) $gate_bottom
wire metal3 0.4 $trunk(inp) $gate_bottom $trunk(inp) $gate_top
via 2 3 $trunk(inp) $gate_top
wire metal2 0.3 $trunk(inp) $gate_top [lindex $pair_x 2] $gate_top
via 1 2 [lindex $pair_x 2] $gate_top
via 1 3 $trunk(inn) $gate_bottom
wire metal3 0.4 $trunk(inn) $gate_bottom $trunk(inn) 49.9
via 2 3 $trunk(inn) 49.9
wire metal2 0.3 $trunk(inn) 49.9 64 49.9
via 1 2 64 49.9
wire metal1 0.3 64 $gate_top 64 49.9

# mirror load, two stacks in a checkerboard with one stage per column
set load_x {30.715 52.145 73.575 95.005 116.435}
set load_bottom 58.33
set load_top 63.99
set boundary [expr {$load_bottom + 2.83}]
foreach y [list $load_bottom $load_top] names {{dl0 xml2a xml1b xml2c dl4} {dm0 xml1a xml2b xml1c dm4}} {
    foreach name $names x $load_x side {{left right gate} left {} {} {left right gate}} {
        device $name pfet_01v8 $x $y 4 20
        tie $x $y 4 20 $side
    }
}

# stack nodes cross between the rows in the gaps after columns 1 and 2
foreach k {1 2} {
    set x [lindex $load_x $k]
    rect metal1 [expr {$x + 10.13}] [expr {$boundary - 0.13}] [expr {$x + 10.39}] [expr {$load_top - 1.6}]
    rect metal1 [expr {$x + 10.13}] [expr {$boundary - 0.13}] [expr {$x + 11.30}] [expr {$boundary + 0.13}]
    rect metal1 [expr {$x + 11.04}] [expr {$load_bottom + 1.6}] [expr {$x + 11.30}] [expr {$boundary + 0.13}]
    via 1 2 [expr {$x + 10.145}] [expr {$load_bottom + 1.0}]
    via 1 2 [expr {$x + 11.285}] [expr {$load_top - 1.0}]
    wire metal2 0.3 [expr {$x + 10.145}] [expr {$load_bottom + 1.0}] [expr {$x + 10.145}] $boundary
    wire metal2 0.3 [expr {$x + 10.145}] $boundary [expr {$x + 11.285}] $boundary
    wire metal2 0.3 [expr {$x + 11.285}] $boundary [expr {$x + 11.285}] [expr {$load_top - 1.0}]
}

# d1 on every load gate and the diode stack's drain
set first [lindex $load_x 1]
set last [lindex $load_x 3]
rect metal1 [expr {$first - 9.98}] [expr {$load_top + 2.205}] [expr {$last + 10.40}] [expr {$load_top + 2.435}]
rect metal1 [expr {$last + 10.03}] [expr {$load_top + 1.5}] [expr {$last + 10.40}] [expr {$load_top + 2.435}]
rect metal1 [expr {$first - 9.98}] [expr {$load_bottom - 2.435}] [expr {$last + 9.98}] [expr {$load_bottom - 2.205}]
via 1 3 $trunk(d1) [expr {$load_bottom - 2.32}]
via 1 3 $trunk(d1) [expr {$load_top + 2.32}]
wire metal3 0.4 $trunk(d1) $pair_bottom $trunk(d1) [expr {$load_top + 2.32}]

# out from the output stack's drain
set y [expr {$load_bottom - 1.0}]
via 1 2 [expr {$last + 10.145}] $y
wire metal2 0.3 [expr {$last + 10.145}] $y $trunk(out) $y
via 2 3 $trunk(out) $y
wire metal3 0.4 $trunk(out) [expr {$pair_bottom + 1.2}] $trunk(out) $y

# vdd to the load ring, the unit's ring and the string's end
tap 20.0 $load_bottom
wire metal1 0.3 20.0 $load_bottom $trunk(vdd) $load_bottom
via 1 3 $trunk(vdd) $load_bottom
tap 14.3 $unit_y
wire metal1 0.3 14.3 $unit_y $trunk(vdd) $unit_y
via 1 3 $trunk(vdd) $unit_y
via 1 3 $left [lindex $pad_y 1]
wire metal3 0.4 $left [lindex $pad_y 1] $trunk(vdd) [lindex $pad_y 1]
wire metal3 0.4 $trunk(vdd) [lindex $pad_y 1] $trunk(vdd) $load_bottom

# vss to the string, tail and pair rings
set x $trunk(vss)
rect viali [expr {$x - 0.5}] 23.245 [expr {$x + 0.5}] 23.415
rect metal1 [expr {$x - 0.6}] 23.185 [expr {$x + 0.6}] 23.475
via 1 3 $x 23.33
tap 65.15 $tail_y
wire metal1 0.3 65.15 $tail_y $x $tail_y
via 1 3 $x $tail_y
tap 115.72 $pair_bottom
wire metal1 0.3 115.72 $pair_bottom $x $pair_bottom
via 1 3 $x $pair_bottom
wire metal3 0.4 $x 23.33 $x $pair_bottom

# ports on metal2 at the top edge, where the block's channel meets them
set pin_top 69.6
set pin_via 68.6
rect metal1 [expr {$unit_x - 0.2}] [expr {$unit_y + 7.705}] [expr {$unit_x + 0.2}] [expr {$unit_y + 9.2}]
via 1 2 $unit_x [expr {$unit_y + 9.0}]
rect metal2 [expr {$unit_x - 0.25}] [expr {$unit_y + 9.0}] [expr {$unit_x + 0.25}] $pin_top
wire metal3 0.4 $trunk(vdd) $load_bottom $trunk(vdd) $pin_via
wire metal3 0.4 $trunk(inp) $gate_top $trunk(inp) $pin_via
wire metal3 0.4 $trunk(inn) 49.9 $trunk(inn) $pin_via
wire metal3 0.4 $trunk(out) $y $trunk(out) $pin_via
wire metal3 0.4 $trunk(vss) $pair_bottom $trunk(vss) $pin_via
foreach net {vdd inp inn out vss} {
    via 2 3 $trunk($net) $pin_via
    rect metal2 [expr {$trunk($net) - 0.25}] $pin_via [expr {$trunk($net) + 0.25}] $pin_top
}
foreach {name x} [list vdd $trunk(vdd) vss $trunk(vss) inp $trunk(inp) inn $trunk(inn) \
        out $trunk(out) vg $unit_x] {
    rect metal2 [expr {$x - 0.25}] [expr {$pin_top - 0.5}] [expr {$x + 0.25}] $pin_top
    label $name n metal2
    port make
}

foreach cut $cuts {
    lassign $cut layer half x y
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

gds write build/layout/gm_ota_err.gds
quit -noprompt
