load gm_startup -silent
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

# via stack from level low to level high (0 is li), centred on x y
# the cuts are painted last because metal painted over a cut replaces it
set cuts {}
proc via {low high x y} {
    set pad {0.085 0.16 0.25 0.3 0.3}
    set cut {0.085 0.13 0.16 0.16}
    set name {viali via1 via2 via3}
    for {set level $low} {$level <= $high} {incr level} {
        set half [lindex $pad $level]
        set layer [expr {$level == 0 ? "locali" : "metal$level"}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [lindex $cut $level]
        lappend ::cuts [list [lindex $name $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# device centred on x y, and the places of its terminals
proc device {name type x y w l args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l {*}$args
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    set p [string match p* $type]
    dict create x $x y $y w $w l $l \
        sd [expr {$l / 2.0 + 0.145}] \
        gate [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}] \
        ring [expr {$l / 2.0 + 0.715}] \
        ring_y [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
}

# li from a diffusion side to the device's own guard ring
proc tie {d side} {
    dict with d {
        set sign [expr {$side eq "left" ? -1 : 1}]
        rect locali [expr {$x + $sign * ($l / 2.0 + 0.06)}] [expr {$y - 0.15}] \
            [expr {$x + $sign * ($ring + 0.085)}] [expr {$y + 0.15}]
    }
}

# metal1 from a gate contact, top or bottom, straight out to y
proc gate_stub {d side to} {
    dict with d {
        set from [expr {$y + ($side eq "top" ? 1 : -1) * $gate}]
        wire metal1 0.3 $x $from $x $to
    }
}

proc sd_x {d side} {
    dict with d {expr {$x + ($side eq "left" ? -1 : 1) * $sd}}
}

# metal1 between two diffusion sides at the row's height
proc bridge {a side_a b side_b} {
    set y [dict get $a y]
    rect metal1 [sd_x $a $side_a] [expr {$y - 0.21}] [sd_x $b $side_b] [expr {$y + 0.21}]
}

set array_y 3.6

# sense unit degeneration, drawn as one of the core's mirror strings
set seg_pitch 1.89
set pad_bottom [expr {$array_y + 1.645}]
set pad_top [expr {$array_y + 138.645}]
proc seg_x {i} {expr {1.27 + $::seg_pitch * $i}}

box 0um ${array_y}um 0um ${array_y}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 rdegen l 135 nx 12 guard 1 viagl 100 viagr 100

proc jumper {i y} {
    rect metal1 [expr {[seg_x $i] - 0.6}] [expr {$y - 0.5}] [expr {[seg_x [expr {$i + 1}]] + 0.6}] [expr {$y + 0.5}]
}
for {set j 1} {$j < 10} {incr j 2} { jumper $j $pad_top }
for {set j 2} {$j < 9} {incr j 2} { jumper $j $pad_bottom }

foreach y [list $pad_bottom $pad_top] {
    rect metal1 0.0 [expr {$y - 0.4}] [seg_x 0] [expr {$y + 0.4}]
    rect metal1 [seg_x 11] [expr {$y - 0.4}] [expr {[seg_x 11] + 1.3}] [expr {$y + 0.4}]
}

# sense unit
set unit_x 32.1
set unit_y 16.6
device xms pfet_01v8 $unit_x $unit_y 15 3 nf 4 guard 1 viagt 100
set gate_y [expr {$unit_y - 7.82}]
set source_y [expr {$unit_y + 6}]
set drain_y [expr {$unit_y - 6}]
rect metal1 [expr {$unit_x - 6.415}] [expr {$gate_y - 0.115}] [expr {$unit_x + 6.415}] [expr {$gate_y + 0.115}]
rect metal1 [expr {$unit_x - 7.125}] [expr {$unit_y + 8.215}] [expr {$unit_x + 7.125}] [expr {$unit_y + 9.0}]

# sources to the string's tail
foreach dx {-6.58 0 6.58} { via 1 2 [expr {$unit_x + $dx}] $source_y }
set tail_x [seg_x 10]
wire metal2 0.4 $tail_x $source_y [expr {$unit_x + 6.58}] $source_y
wire metal2 0.4 $tail_x $source_y $tail_x $pad_bottom
via 1 2 $tail_x $pad_bottom

# sink array: dummy, sink string, kick limiter, dummy
set sink_x 42.1
set sink_pitch 0.83
set sink_bottom [expr {$array_y + 1.6475}]
set sink_top [expr {$array_y + 138.6425}]
proc column {c} {expr {$::sink_x + 0.74 + $::sink_pitch * $c}}
box ${sink_x}um ${array_y}um ${sink_x}um ${array_y}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 rsink l 135 nx 54 guard 1

proc link {a y} {
    rect metal1 [expr {[column $a] - 0.125}] [expr {$y - 0.5}] [expr {[column [expr {$a + 1}]] + 0.125}] [expr {$y + 0.5}]
}
for {set c 1} {$c < 52} {incr c 2} { link $c $sink_top }
for {set c 2} {$c < 50} {incr c 2} { link $c $sink_bottom }

# dummies, the sink's foot and the limiter's foot to the guard ring
set ring_top [expr {$array_y + 140.29}]
foreach {c ends} [list 0 {bottom top} 50 bottom 52 bottom 53 {bottom top}] {
    set x [column $c]
    foreach end $ends {
        set pad [expr {$end eq "top" ? $sink_top : $sink_bottom}]
        set ring [expr {$end eq "top" ? $ring_top : $array_y}]
        wire metal1 0.29 $x $pad $x $ring
        via 0 1 $x $ring
    }
}

# nor and pull-down row under the unit
set row_y 5.5
set row_x [expr {$unit_x - 5.935}]
set xmip1 [device xmip1 pfet_01v8 $row_x $row_y 0.42 1 nf 1]
set xmip2 [device xmip2 pfet_01v8 [expr {$row_x + 2.96}] $row_y 0.42 1 nf 1]
set xmin1 [device xmin1 nfet_01v8 [expr {$row_x + 6.04}] $row_y 0.42 1 nf 1]
set xmin2 [device xmin2 nfet_01v8 [expr {$row_x + 8.94}] $row_y 0.42 1 nf 1]
set xmpd [device xmpd nfet_01v8 [expr {$row_x + 12.64}] $row_y 1 2 nf 1]

# pull-up wells joined to the unit's well, since the gap between them is under the
# 1.27 um well spacing; their rings reach the unit's ring in li
rect nwell [expr {$row_x - 1.48}] [expr {$row_y + 1.2}] [expr {$row_x + 4.44}] [expr {$unit_y - 8.5}]
foreach d [list $xmip1 $xmip2] dx {-0.75 0.75} {
    set x [expr {[dict get $d x] + $dx}]
    rect locali [expr {$x - 0.15}] [expr {$row_y + 0.96}] [expr {$x + 0.15}] [expr {$unit_y - 8.25}]
}
tie $xmip1 left
bridge $xmip1 right $xmip2 left

# pull-down rings to the sink array's ring in li
tie $xmin1 right
tie $xmin2 left
rect locali [sd_x $xmin1 right] [expr {$row_y - 0.15}] [sd_x $xmin2 left] [expr {$row_y + 0.15}]
rect locali [expr {[dict get $xmin2 x] + 1.13}] [expr {$row_y - 0.6}] [expr {[dict get $xmpd x] - 1.63}] [expr {$row_y - 0.4}]
rect locali [expr {[dict get $xmpd x] + 1.63}] [expr {$row_y - 0.6}] [expr {$sink_x + 0.085}] [expr {$row_y - 0.4}]

# kick from the nor's output to the pull-down gate
bridge $xmip2 right $xmin1 left
set kick_x [expr {([sd_x $xmip2 right] + [sd_x $xmin1 left]) / 2.0}]
via 1 2 $kick_x $row_y
set kick_right [sd_x $xmin2 right]
via 1 2 $kick_right $row_y
wire metal2 0.3 $kick_x $row_y $kick_right $row_y
set bar_y [expr {$row_y + 1.8}]
set turn_x [expr {[dict get $xmin2 x] + 1.6}]
rect metal1 $kick_right [expr {$row_y - 0.21}] [expr {$turn_x + 0.15}] [expr {$row_y + 0.21}]
wire metal1 0.3 $turn_x $row_y $turn_x $bar_y
wire metal1 0.3 $turn_x $bar_y [dict get $xmpd x] $bar_y
gate_stub $xmpd top $bar_y

# sense from the unit's drains to the nor gates
gate_stub $xmip2 top $bar_y
gate_stub $xmin1 top $bar_y
wire metal1 0.3 [dict get $xmip2 x] $bar_y [dict get $xmin1 x] $bar_y
set sense_x [expr {$unit_x - 2.0}]
via 1 2 $sense_x $bar_y
foreach dx {-3.29 3.29} { via 1 2 [expr {$unit_x + $dx}] $drain_y }
wire metal2 0.4 $sense_x $bar_y $sense_x $drain_y
wire metal2 0.4 [expr {$unit_x - 3.29}] $drain_y [column 1] $drain_y
wire metal2 0.4 [column 1] $drain_y [column 1] $sink_bottom
via 1 2 [column 1] $sink_bottom

# pd to both pd gates
set pd_y [expr {$row_y - 1.8}]
gate_stub $xmip1 bottom $pd_y
gate_stub $xmin2 bottom $pd_y
wire metal1 0.4 [dict get $xmip1 x] $pd_y [dict get $xmin2 x] $pd_y
set pd_x [expr {$unit_x - 4.5}]
via 1 2 $pd_x $pd_y

# vg from the pull-down drain to the unit's gate
set vg_x [sd_x $xmpd left]
via 1 2 $vg_x $row_y
via 1 2 $vg_x $gate_y

# kicksource under the sink array to the limiter's head
set kicksource_y 2.4
set drop_x [expr {[dict get $xmpd x] + 2.5}]
rect metal1 [sd_x $xmpd right] [expr {$row_y - 0.21}] [expr {$drop_x + 0.15}] [expr {$row_y + 0.21}]
wire metal1 0.3 $drop_x $row_y $drop_x $kicksource_y
wire metal1 0.3 $drop_x $kicksource_y [column 51] $kicksource_y
wire metal1 0.3 [column 51] $kicksource_y [column 51] $sink_bottom

# sense capacitor over the sink array, bottom plate on vss
set cap_x [expr {$sink_x + 3.0}]
set cap_y 12.0
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xck w 10 l 10
via 2 4 [column 1] $drain_y
wire metal4 0.6 [column 1] $drain_y [expr {$cap_x + 1.5}] $drain_y
wire metal4 0.6 [expr {$cap_x + 1.5}] $drain_y [expr {$cap_x + 1.5}] [expr {$cap_y + 1.0}]

# vss: both guard rings, the pull-down rings and the capacitor
set vss_x [column 0]
via 0 3 $vss_x $array_y
wire metal3 0.6 $vss_x $array_y [expr {$cap_x + 6.0}] $array_y
wire metal3 0.6 [expr {$cap_x + 6.0}] $array_y [expr {$cap_x + 6.0}] [expr {$cap_y + 0.5}]
set vss_y 1.2
rect metal1 23.215 [expr {$vss_y - 0.4}] 23.445 [expr {$array_y + 0.5}]
rect metal1 23.215 [expr {$vss_y - 0.4}] [expr {$vss_x + 0.16}] [expr {$vss_y + 0.4}]
via 1 2 $vss_x $vss_y

# vdd: string head and the unit's ring
set vdd_x [seg_x 1]
set vdd_y [expr {$unit_y + 8.7}]
via 1 2 $vdd_x $pad_bottom
via 1 2 [expr {$unit_x - 4.5}] $vdd_y
wire metal2 0.8 $vdd_x $vdd_y [expr {$unit_x - 4.5}] $vdd_y

foreach cut $cuts {
    rect {*}$cut
}

# ports on metal2 down to the bottom edge, in the schematic's order
set pin_bottom 0.0
foreach {name x half top} [list vdd $vdd_x 1.0 [expr {$vdd_y + 0.4}] vss $vss_x 1.0 $array_y \
        pd $pd_x 0.25 $pd_y vg $vg_x 0.25 $gate_y kick $kick_x 0.25 $row_y] {
    rect metal2 [expr {$x - $half}] $pin_bottom [expr {$x + $half}] $top
    box [format %.3fum [expr {$x - $half}]] ${pin_bottom}um [format %.3fum [expr {$x + $half}]] [expr {$pin_bottom + 0.5}]um
    label $name center metal2
    port make
}

select top cell
gds write build/layout/gm_startup.gds
quit -noprompt
