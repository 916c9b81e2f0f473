load gm_control -silent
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

# one finger centred on x y, and the places of its terminals
proc device {name type x y w l} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    set p [string match p* $type]
    dict create x $x y $y w $w l $l \
        sd [expr {$l / 2.0 + 0.145}] \
        gate [expr {$y + $w / 2.0 + ($p ? 0.32 : 0.275)}] \
        ring [expr {$l / 2.0 + 0.715}] \
        ring_y [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
}

# li from a diffusion side to the device's own guard ring
proc tie {d side} {
    dict with d {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set half [expr {min(0.2, $w / 2.0)}]
        rect locali [expr {$x + $sign * ($l / 2.0 + 0.06)}] [expr {$y - $half}] \
            [expr {$x + $sign * ($ring + 0.085)}] [expr {$y + $half}]
    }
}

# metal1 from a diffusion side or the top gate contact across to a line at x
proc jog {d side to} {
    dict with d {
        if {$side eq "gate"} {
            set from [expr {$x + ($to > $x ? 1 : -1) * ($l / 2.0 - 0.02)}]
            rect metal1 $from [expr {$gate - 0.115}] $to [expr {$gate + 0.115}]
            via 1 2 $to $gate
        } else {
            set from [expr {$x + ($side eq "left" ? -1 : 1) * $sd}]
            rect metal1 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
            via 1 2 $to $y
        }
    }
}

# guard ring along its lower side in li to x
proc ring_to {d to} {
    dict with d {
        set ring_bottom [expr {$y - $ring_y}]
        set edge [expr {$x + ($to < $x ? -1 : 1) * ($ring + 0.085)}]
        rect locali $edge [expr {$ring_bottom - 0.085}] $to [expr {$ring_bottom + 0.085}]
    }
    return $ring_bottom
}

# hold string, one column a segment between a dummy at each end
set array_x 9.0
set array_y 2.6
set pitch 0.83
set pad_bottom [expr {$array_y + 1.6475}]
set pad_top [expr {$array_y + 138.6425}]
set ring_top [expr {$array_y + 140.29}]
set ring_right [expr {$array_x + 23.89}]
proc column {c} {expr {$::array_x + 0.74 + $::pitch * $c}}
proc pad_y {side} {expr {$side eq "top" ? $::pad_top : $::pad_bottom}}
box ${array_x}um ${array_y}um ${array_x}um ${array_y}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 rhold l 135 nx 28 guard 1

# series links, alternating ends so that hold and holdfoot both land at the bottom
for {set c 1} {$c < 26} {incr c} {
    set y [pad_y [expr {$c % 2 ? "top" : "bottom"}]]
    rect metal1 [expr {[column $c] - 0.125}] [expr {$y - 0.5}] [expr {[column [expr {$c + 1}]] + 0.125}] [expr {$y + 0.5}]
}

# dummies at the ends, tied to the guard ring
foreach c {0 27} {
    set x [column $c]
    foreach {side ring} [list bottom $array_y top $ring_top] {
        rect metal1 [expr {$x - 0.145}] [expr {min([pad_y $side], $ring) - 0.115}] \
            [expr {$x + 0.145}] [expr {max([pad_y $side], $ring) + 0.115}]
        via 0 1 $x $ring
    }
}

# logic, one column of guard-ringed devices between two sets of lines
# vg and vg2 sit alone on the left, away from hold and triggerb on the right
# the right lines run over the string, where it has no metal2, and the hold line over column 1
set logic_x 6.6
array set line {vdd 1.0 vg2 3.0 trigger1 4.0 trigger2 4.0 vg 5.0 pd 8.3 pdb 9.2}
set offset 0
foreach net {hold triggerb kick holdfoot limit} {
    set line($net) [expr {[column 1] + $offset}]
    incr offset
}

# bottom to top: name, type, w, l, and the net on the left, right and gate
# the switches come first, so that vg and vg2 drop straight to their pins
set logic {
    xpvg pfet_01v8 1 0.5 vg ring pdb
    xpvg2 pfet_01v8 1 0.5 vg2 ring pdb
    xpi pfet_01v8 0.42 1 ring pdb pd
    xph pfet_01v8 0.42 1 ring hold triggerb
    xpt1 pfet_01v8 0.42 1 trigger1 ring kick
    xpt2 pfet_01v8 0.42 1 trigger1 triggerb limit
    xpt3 pfet_01v8 0.42 1 trigger1 triggerb pdb
    xnt2 nfet_01v8 0.42 1 trigger2 triggerb limit
    xnt3 nfet_01v8 0.42 1 trigger2 ring pdb
    xnt1 nfet_01v8 0.42 1 ring triggerb kick
    xni nfet_01v8 0.42 1 ring pdb pd
    xnh nfet_01v8 0.42 1 ring holdfoot triggerb
}
set cursor 0.0
set previous ""
foreach {name type w l left right gate} $logic {
    set p [string match p* $type]
    set half [expr {$w / 2.0 + ($p ? 1.095 : 0.995)}]
    if {$previous ne ""} {
        set cursor [expr {$cursor + ($p == $previous ? ($p ? 0.0 : 0.4) : 1.2)}]
    }
    set y [expr {$cursor + $half}]
    set cursor [expr {$y + $half}]
    set previous $p
    set d [device $name $type $logic_x $y $w $l]

    # pfet rings to the vdd line, nfet rings to the string's guard ring
    # the ring's left side stays bare li, since the jogs to the right lines cross it on metal1
    if {$p} {
        set ring_bottom [ring_to $d $line(vdd)]
        via 0 2 $line(vdd) $ring_bottom
        lappend reach(vdd) $ring_bottom
    } else {
        ring_to $d $array_x
    }

    foreach side {left right} net [list $left $right] {
        if {$net eq "ring"} {
            tie $d $side
        } else {
            jog $d $side $line($net)
            lappend reach($net) $y
        }
    }
    jog $d gate $line($gate)
    lappend reach($gate) [dict get $d gate]
}

# hold down from column 1 onto its line, holdfoot from column 26 under the string on metal3
set x [column 1]
rect metal1 [expr {$x - 0.16}] [expr {$array_y - 0.76}] [expr {$x + 0.16}] $pad_bottom
via 1 2 $x [expr {$array_y - 0.6}]

set foot_y [expr {$array_y - 1.4}]
set x [column 26]
rect metal1 [expr {$x - 0.16}] $foot_y [expr {$x + 0.16}] $pad_bottom
via 1 3 $x $foot_y
wire metal3 0.4 $line(holdfoot) $foot_y $x $foot_y
via 2 3 $line(holdfoot) $foot_y
lappend reach(holdfoot) $foot_y

# hold capacitor over the string, bottom plate on vss through the guard ring
# the ring's right side meets the plate between the capm edge and the generator's via3 strip,
# since via2 may not lie under capm
set cap_x 9.8
set cap_y 3.0
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch w 22 l 22
via 0 3 $ring_right [expr {$cap_y + 11.2}]

# hold onto the top plate from below, clear of the bottom plate
set y [expr {$cap_y - 1.7}]
via 2 4 $line(hold) $y
rect metal4 [expr {$line(hold) - 0.3}] [expr {$y - 0.3}] [expr {$line(hold) + 0.3}] [expr {$cap_y + 1.0}]
lappend reach(hold) $y

# vss pin onto the guard ring's lower side
set vss_x 20.0
rect metal2 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] $array_y
via 0 2 $vss_x $array_y

# lines, the port lines down to the bottom edge
set ports {vdd vss pd kick limit vg vg2 hold}
foreach net [array names reach] {
    set ends [lsort -real $reach($net)]
    if {$net in $ports} {
        set half [expr {$net eq "vdd" ? 1.0 : 0.25}]
        rect metal2 [expr {$line($net) - $half}] 0 [expr {$line($net) + $half}] [lindex $ends end]
    } else {
        wire metal2 0.3 $line($net) [lindex $ends 0] $line($net) [lindex $ends end]
    }
}

foreach cut $cuts {
    rect {*}$cut
}

# ports in the schematic's order, labelled where they reach the bottom edge
set line(vss) $vss_x
set index 1
foreach net $ports {
    set half [expr {$net in {vdd vss} ? 1.0 : 0.25}]
    rect metal2 [expr {$line($net) - $half}] 0 [expr {$line($net) + $half}] 0.3
    label $net s metal2
    port make $index
    incr index
}

select top cell
gds write build/layout/gm_control.gds
quit -noprompt
