load gm_load -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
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

# eight squares, bottom plates abutted into one vss plate
set pitch_x 29.06
set pitch_y 29.6
set gap_bottom 27.6
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${row}${column} w 27.2 l 27.2
    }
}
set right [expr {4 * $pitch_x}]
rect metal3 0 $gap_bottom $right $pitch_y

# top plates joined by a strap between the rows
set strap_bottom 27.9
set strap_top 29.3
rect metal4 -6.0 $strap_bottom [expr {$right - 1.0}] $strap_top
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $pitch_x + 13.6}]
    rect metal4 [expr {$x - 1.0}] 27.0 [expr {$x + 1.0}] $strap_bottom
    rect metal4 [expr {$x - 1.0}] $strap_top [expr {$x + 1.0}] [expr {$pitch_y + 0.6}]
}

# vref down the left side
set bottom -3.0
set vref_x -4.2
for {set k 0} {$k < 3} {incr k} {
    via via3 $vref_x [expr {$strap_bottom + 0.3 + 0.4 * $k}]
}
rect metal3 [expr {$vref_x - 0.5}] 27.6 [expr {$vref_x + 0.5}] 29.6
via via2 $vref_x 28.0
via via2 $vref_x 28.9
rect metal2 [expr {$vref_x - 0.25}] $bottom [expr {$vref_x + 0.25}] 29.2

# vss from the bottom plate
set vss_x 20.0
rect metal3 [expr {$vss_x - 1.0}] -1.8 [expr {$vss_x + 1.0}] 0.0
via via2 [expr {$vss_x - 0.5}] -1.2
via via2 [expr {$vss_x + 0.5}] -1.2
rect metal2 [expr {$vss_x - 1.0}] $bottom [expr {$vss_x + 1.0}] -0.8

foreach cut $cuts {
    lassign $cut type x y
    rect $type [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ports at the bottom edge
foreach {name x width} [list vref $vref_x 0.5 vss $vss_x 2.0] {
    rect metal2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] [expr {$bottom + 0.5}]
    label $name s metal2
    port make
}

select top cell
gds write build/layout/gm_load.gds
quit -noprompt
