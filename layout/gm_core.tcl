load gm_core

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y} {
    switch $type {
        mcon {set cut 0.1; set pad 0.2; set layers {locali metal1}}
        via1 {set cut 0.15; set pad 0.2; set layers {metal1 metal2}}
        via2 {set cut 0.16; set pad 0.25; set layers {metal2 metal3}}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# four fingers of 15 make the schematic's w = 60, and each pfet is moved
# onto its centre (x, y) after the generator has placed it
proc pfet {name nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w 15 l 3 nf $nf guard 1 viagt 100
    units microns
    lassign [box values] x1 y1 x2 y2
    units default
    move e [expr {$x - ($x1 + $x2) / 2.0}]um
    move n [expr {$y - ($y1 + $y2) / 2.0}]um
}

# degeneration array
set seg_pitch 1.89
set res_y 11.6
set pad_bottom [expr {$res_y + 1.645}]
set pad_top [expr {$res_y + 138.645}]
proc seg_x {i} {expr {1.27 + $::seg_pitch * $i}}

box 0 ${res_y}um 0 ${res_y}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 rstring l 135 nx 52 guard 1 viagl 100 viagr 100

proc jumper {i y} {
    rect metal1 [expr {[seg_x $i] - 0.6}] [expr {$y - 0.5}] [expr {[seg_x [expr {$i + 1}]] + 0.6}] [expr {$y + 0.5}]
}

for {set k 0} {$k < 5} {incr k} {
    set first [expr {1 + 10 * $k}]
    for {set j 0} {$j < 10} {incr j 2} {
        jumper [expr {$first + $j}] $pad_top
    }
    for {set j 1} {$j < 9} {incr j 2} {
        jumper [expr {$first + $j}] $pad_bottom
    }
}

# end dummies tied to the guard ring
foreach y [list $pad_bottom $pad_top] {
    rect metal1 0.0 [expr {$y - 0.4}] [seg_x 0] [expr {$y + 0.4}]
    rect metal1 [seg_x 51] [expr {$y - 0.4}] [expr {[seg_x 51] + 1.3}] [expr {$y + 0.4}]
}

# mirror row, dummies at both ends
set row_pitch [expr {10 * $seg_pitch}]
proc unit_x {k} {expr {[seg_x 5.5] + $::row_pitch * $k}}
set drains {ve1 vr1 ve1 iptat ve1}
set names {m1a m2 m1b m3 m1c}

for {set k -1} {$k <= 5} {incr k} {
    set x [unit_x $k]
    if {$k < 0 || $k > 4} {
        pfet dummy$k 4 $x 0
        # gate, sources and drains shorted to the vdd ring
        rect metal1 [expr {$x - 6.7}] 7.0 [expr {$x + 6.7}] 8.4
        continue
    }
    pfet [lindex $names $k] 4 $x 0

    # sources up to the last segment of the own string
    set tail_x [seg_x [expr {10 + 10 * $k}]]
    foreach dx {-6.58 0 6.58} {
        via via1 [expr {$x + $dx}] 6
    }
    rect metal2 [expr {$x - 6.78}] 5.8 [expr {$tail_x + 0.2}] 6.2
    rect metal2 [expr {$tail_x - 0.2}] 5.8 [expr {$tail_x + 0.2}] $pad_bottom
    via via1 $tail_x $pad_bottom

    # string head on vdd
    set head_x [seg_x [expr {1 + 10 * $k}]]
    rect metal1 [expr {$head_x - 0.25}] 8.6 [expr {$head_x + 0.25}] $pad_bottom

    # drains
    foreach dx {-3.29 3.29} {
        via via1 [expr {$x + $dx}] -6
    }
    rect metal2 [expr {$x - 3.49}] -6.2 [expr {$x + 3.49}] -5.8
    set drain_end [expr {[lindex $drains $k] eq "ve1" ? -14.0 : -16.0}]
    rect metal2 [expr {$x + 3.09}] $drain_end [expr {$x + 3.49}] -6

    # gate
    rect metal1 [expr {$x - 6.415}] -7.935 [expr {$x + 6.415}] -7.705
    rect metal1 [expr {$x - 3.49}] -10 [expr {$x - 3.09}] -7.8
}

foreach k {0 2 4} {
    via via2 [expr {[unit_x $k] + 3.29}] -14.0
}

# pnp array, q1 at the centre
set pnp_pitch 3.72
set pnp_x [expr {[unit_x 2] - 2 * $pnp_pitch - 1.99}]
set pnp_y -36.86
box ${pnp_x}um ${pnp_y}um ${pnp_x}um ${pnp_y}um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 qarray nx 5 ny 5

proc emitter {n} {
    set col [expr {$n % 5}]
    set row [expr {$n / 5}]
    list [expr {$::pnp_x + 1.99 + $::pnp_pitch * $col}] [expr {$::pnp_y + 1.99 + $::pnp_pitch * $row}]
}

# bases tied to the collector ring
for {set n 0} {$n < 25} {incr n} {
    lassign [emitter $n] x y
    rect locali [expr {$x + 0.97}] [expr {$y - 0.15}] [expr {$x + 1.47}] [expr {$y + 0.15}]
}

# q2 emitters, one metal2 row per array row
for {set n 0} {$n < 25} {incr n} {
    if {$n == 12} continue
    lassign [emitter $n] x y
    via via1 $x $y
}
set spine_left [expr {$pnp_x - 1.0}]
set spine_right [expr {$pnp_x + 19.86}]
for {set row 0} {$row < 5} {incr row} {
    set y [lindex [emitter [expr {5 * $row}]] 1]
    if {$row == 2} {
        rect metal2 $spine_left [expr {$y - 0.25}] [expr {[lindex [emitter 11] 0] + 0.25}] [expr {$y + 0.25}]
        rect metal2 [expr {[lindex [emitter 13] 0] - 0.25}] [expr {$y - 0.25}] $spine_right [expr {$y + 0.25}]
    } else {
        rect metal2 $spine_left [expr {$y - 0.25}] $spine_right [expr {$y + 0.25}]
    }
}
set y_low [expr {[lindex [emitter 0] 1] - 0.25}]
set y_high [expr {[lindex [emitter 24] 1] + 0.25}]
rect metal2 [expr {$spine_left - 0.6}] $y_low $spine_left $y_high
rect metal2 $spine_right $y_low [expr {$spine_right + 0.6}] $y_high

# q1 emitter up to the ve1 rail
lassign [emitter 12] x y
via via1 $x $y
rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.8}]
via via2 $x [expr {$y + 0.8}]
rect metal3 [expr {$x - 0.4}] [expr {$y + 0.8}] [expr {$x + 0.4}] -14.0

# substrate ties along the bottom ring, back to the string guard ring
set ring_y [expr {$pnp_y + 0.38}]
for {set col 0} {$col < 5} {incr col} {
    via mcon [expr {$pnp_x + 1.99 + $pnp_pitch * $col}] $ring_y
}
rect metal1 -17.5 [expr {$ring_y - 0.25}] [expr {$pnp_x + 18.0}] [expr {$ring_y + 0.25}]
rect metal1 -17.5 [expr {$ring_y - 0.25}] -16.5 [expr {$res_y + 5.5}]
rect metal1 -17.5 [expr {$res_y + 4.5}] 0.2 [expr {$res_y + 5.5}]

# probe label on the source of m1a, for the headroom margin
box [expr {[unit_x 0] - 5.0}]um 6.0um [expr {[unit_x 0] - 5.0}]um 6.0um
label m1a_s c metal2

# port nets
set row_left [expr {[unit_x -1] - 7.0}]
set row_right [expr {[unit_x 5] + 7.0}]
rect metal1 $row_left 8.215 $row_right 9.2
rect metal1 -17.5 [expr {$ring_y - 0.25}] -16.5 [expr {$ring_y + 0.75}]
rect metal1 [expr {[unit_x 0] - 3.49}] -10.4 [expr {[unit_x 4] + 3.49}] -9.6
rect metal3 [expr {[unit_x 0] + 2.89}] -14.4 [expr {[unit_x 4] + 3.69}] -13.6

# ports on metal2 at the bottom edge, where the block's channel meets them
set pin_bottom -37.8
via via1 -14.0 8.7
via via1 -17.0 $ring_y
via via1 20.0 -10.0
via via2 80.0 -14.0
set drops [list vdd -14.0 8.7 vss -17.0 $ring_y vg 20.0 -10.0 ve1 80.0 -14.0 \
    vr1 [expr {[unit_x 1] + 3.29}] -16.0 e2 [expr {$spine_left - 0.3}] $y_low \
    iptat [expr {[unit_x 3] + 3.29}] -16.0]
foreach {name x y} $drops {
    set half [expr {$name eq "e2" ? 0.3 : 0.2}]
    rect metal2 [expr {$x - $half}] $pin_bottom [expr {$x + $half}] $y
    box [format %.3fum $x] ${pin_bottom}um [format %.3fum $x] ${pin_bottom}um
    label $name s metal2
    port make
}

gds write build/layout/gm_core.gds
quit -noprompt
