load gm_divider -silent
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
        gate_li [expr {$w / 2.0 + ($p ? 0.235 : 0.19)}] \
        ring [expr {$l / 2.0 + 0.715}] \
        ring_y [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
}

# li from a diffusion side or the gate to the device's own guard ring
proc tie {d side} {
    dict with d {
        if {$side eq "gate"} {
            set half [expr {min(0.2, $l / 2.0)}]
            rect locali [expr {$x - $half}] [expr {$y + $gate_li}] [expr {$x + $half}] [expr {$y + $ring_y}]
        } else {
            set sign [expr {$side eq "left" ? -1 : 1}]
            set half [expr {min(0.2, $w / 2.0)}]
            rect locali [expr {$x + $sign * ($l / 2.0 + 0.06)}] [expr {$y - $half}] \
                [expr {$x + $sign * ($ring + 0.085)}] [expr {$y + $half}]
        }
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

# guard ring to a line at x, in li along the ring's lower side
proc ring_to {d to} {
    dict with d {
        set ring_bottom [expr {$y - $ring_y}]
        set edge [expr {$x + ($to < $x ? -1 : 1) * ($ring + 0.085)}]
        rect locali $edge [expr {$ring_bottom - 0.085}] $to [expr {$ring_bottom + 0.085}]
        via 0 2 $to $ring_bottom
    }
}

# resistor array: leak string, shared dummy, equaliser, end dummies
set array_x 25.5
set array_y 35.5
set pitch 0.83
set pad_bottom [expr {$array_y + 1.6475}]
set pad_top [expr {$array_y + 138.6425}]
proc column {c} {expr {$::array_x + 0.74 + $::pitch * $c}}
box ${array_x}um ${array_y}um ${array_x}um ${array_y}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 rarray l 135 nx 96 guard 1

array set track [list bottom [expr {$array_y - 0.8}] top [expr {$array_y + 141.1}]]
proc pad_y {side} {expr {$side eq "top" ? $::pad_top : $::pad_bottom}}

proc stub {c side to} {
    set x [column $c]
    rect metal1 [expr {$x - 0.16}] [pad_y $side] [expr {$x + 0.16}] $to
    via 1 2 $x $to
}

proc jumper {a b side} {
    set y [pad_y $side]
    if {abs($a - $b) == 1} {
        rect metal1 [expr {[column [expr {min($a, $b)}]] - 0.125}] [expr {$y - 0.5}] \
            [expr {[column [expr {max($a, $b)}]] + 0.125}] [expr {$y + 0.5}]
        return
    }
    set to $::track($side)
    stub $a $side $to
    stub $b $side $to
    wire metal2 0.5 [column $a] $to [column $b] $to
}

# a string through the columns in order, entering the first at side
proc string_of {columns side} {
    set other [expr {$side eq "bottom" ? "top" : "bottom"}]
    for {set j 0} {$j < [llength $columns] - 1} {incr j} {
        jumper [lindex $columns $j] [lindex $columns $j+1] [expr {$j % 2 ? $side : $other}]
    }
}

# leak string from leakfoot at column 1 to timing at column 33
set leak {}
for {set c 1} {$c <= 33} {incr c} {lappend leak $c}
string_of $leak bottom

# equaliser halves interleaved l u u l, so both share one centroid; the upper half
# runs from ve1 at e = 2 to the midpoint at e = 59, the lower from e = 60 to eqbottom at e = 1
set upper {}
set lower {}
for {set e 1} {$e <= 60} {incr e} {
    if {$e % 4 == 2 || $e % 4 == 3} {lappend upper [expr {34 + $e}]} else {lappend lower [expr {34 + $e}]}
}
string_of $upper bottom
string_of [lreverse $lower] bottom
jumper 93 94 bottom

# dummies at the ends and between the strings, tied to the guard ring
foreach c {0 34 95} {
    set x [column $c]
    foreach {side ring} [list bottom $array_y top [expr {$array_y + 140.29}]] {
        rect metal1 [expr {$x - 0.145}] [expr {min([pad_y $side], $ring) - 0.115}] \
            [expr {$x + 0.145}] [expr {max([pad_y $side], $ring) + 0.115}]
        via 0 1 $x $ring
    }
}

# divider, four rows of four: upper, lower, lower, upper
# each row is one well: the two upper rows on ve1, the two lower rows share one on vdiv
set divider_x 37.6
set unit 21.43
set rows [dict create upper_a 8.2 lower_a 15.2 lower_b 20.06 upper_b 27.06]
set names [dict create upper_a {xmu4 xmu3 xmu2 xmu1} lower_a {xml4 xml3 xml2 xml1} \
    lower_b {xml5 xml6 xml7 xml8} upper_b {xmu5 xmu6 xmu7 xmu8}]
dict for {row y} $rows {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$divider_x + $unit * $k}]
        set dev($row,$k) [device [lindex [dict get $names $row] $k] pfet_01v8_lvt $x $y 3.2 20]
        if {$k < 3} {
            rect metal1 [expr {$x + 10.03}] [expr {$y - 1.0}] [expr {$x + $unit - 10.03}] [expr {$y + 1.0}]
        }
    }
    # gate bar along the row
    rect metal1 [expr {$divider_x - 9.98}] [expr {$y + 1.805}] [expr {$divider_x + 3 * $unit + 9.98}] [expr {$y + 2.035}]
}

# turns at the left end
set left_sd [expr {$divider_x - 10.145}]
via 1 2 $left_sd [dict get $rows upper_a]
via 1 2 $left_sd [dict get $rows upper_b]
wire metal2 0.3 $left_sd [dict get $rows upper_a] $left_sd [dict get $rows upper_b]
foreach row {lower_a lower_b} {
    set y [dict get $rows $row]
    rect metal1 25.9 [expr {$y - 0.15}] [expr {$left_sd + 0.115}] [expr {$y + 0.15}]
}
rect metal1 25.9 [expr {[dict get $rows lower_a] - 0.15}] 26.2 [expr {[dict get $rows lower_b] + 0.15}]

# spines at the right end
array set spine {midpoint 113.105 ve1 115.0 vss 117.0 vdiv 119.0}
set right_sd [expr {$divider_x + 3 * $unit + 10.145}]
set right_gate [expr {$divider_x + 3 * $unit + 9.98}]
foreach {row sd gate ring} {upper_a ve1 vdiv ve1 lower_a vdiv vss vdiv lower_b vss vss {} upper_b vdiv vdiv ve1} {
    set y [dict get $rows $row]
    rect metal1 [expr {$right_sd - 0.115}] [expr {$y - 0.15}] $spine($sd) [expr {$y + 0.15}]
    via 1 2 $spine($sd) $y
    set gate_y [expr {$y + 1.92}]
    rect metal1 [expr {$right_gate - 0.1}] [expr {$gate_y - 0.115}] $spine($gate) [expr {$gate_y + 0.115}]
    via 1 2 $spine($gate) $gate_y
    if {$ring ne ""} {
        set ring_y [expr {$y - 2.43}]
        rect locali [expr {$right_sd + 0.4}] [expr {$ring_y - 0.085}] $spine($ring) [expr {$ring_y + 0.085}]
        via 0 2 $spine($ring) $ring_y
    }
}

# midpoint switch and the mirror of its junction leak, under the spines
set xsm [device xsm nfet_01v8 [expr {$spine(midpoint) + 0.395}] 2.0 0.42 0.5]
set xsd [device xsd pfet_01v8 121.5 2.5 0.42 1]
via 1 2 $spine(midpoint) 2.0
jog $xsm right $spine(vdiv)
dict with xsm {
    set ring_top [expr {$y + $ring_y}]
    rect locali [expr {$x + $ring - 0.085}] [expr {$ring_top - 0.085}] $spine(vss) [expr {$ring_top + 0.085}]
    via 0 2 $spine(vss) $ring_top
    rect metal1 111.0 [expr {$y - 0.6}] [expr {$x + 0.23}] [expr {$y - 0.37}]
    rect metal1 110.85 [expr {$y - 0.6}] 111.15 2.6
}
via 1 3 111.0 2.6
jog $xsd left $spine(vdiv)
tie $xsd right
tie $xsd gate
ring_to $xsd $spine(ve1)

# midpoint down to the switch
set x [column 93]
rect metal1 [expr {$x - 0.15}] 31.05 [expr {$x + 0.15}] $pad_bottom
rect metal1 [expr {$x - 0.15}] 31.05 $spine(midpoint) 31.35
via 1 2 $spine(midpoint) 31.2
wire metal2 0.3 $spine(midpoint) 2.0 $spine(midpoint) 31.2

# ve1 from the upper half's head
set ve1_track [expr {$array_y - 1.6}]
stub 36 bottom $ve1_track
wire metal2 0.5 [column 36] $ve1_track $spine(ve1) $ve1_track

# guard ring and right dummy to vss
set x [column 95]
rect metal1 [expr {$x - 0.145}] [expr {$array_y - 0.145}] $spine(vss) [expr {$array_y + 0.145}]
via 1 2 $spine(vss) $array_y

# spine lengths
rect metal2 [expr {$spine(ve1) - 0.25}] 0 [expr {$spine(ve1) + 0.25}] $ve1_track
rect metal2 [expr {$spine(vdiv) - 0.25}] 0 [expr {$spine(vdiv) + 0.25}] 34.0
wire metal2 0.3 $spine(vss) 2.8 $spine(vss) 36.5

# timer and switch logic, one column of guard-ringed devices between two sets of lines
set logic_x 11.5
array set line {vdd 1.0 vss 3.75 count 5.75 left_local 7.2 right_local 15.7 \
    timing 16.5 mirrored 17.3 eqbottom 18.1 leakfoot 18.9 reset 20.25 pd 22.25 enable 24.25}

# bottom to top: name, type, w, l, and the net on the left, right and gate
set logic {
    xmtl nfet_01v8 1 1 ring leakfoot enable
    xsb nfet_01v8 1 0.5 ring eqbottom enable
    xin6 nfet_01v8 0.42 4 p5 ring timing
    xin5 nfet_01v8 0.42 4 p5 p4 timing
    xin4 nfet_01v8 0.42 4 p3 p4 timing
    xin3 nfet_01v8 0.42 4 p3 p2 timing
    xin2 nfet_01v8 0.42 4 p1 p2 timing
    xin1 nfet_01v8 0.42 4 p1 enable timing
    xmrp nfet_01v8 1 0.5 ring timing pd
    xmr nfet_01v8 1 0.5 ring timing reset
    xmte nfet_01v8 1 1 count mirrored enable
    xip pfet_01v8 0.42 2 ring enable timing
    xmtd pfet_01v8 1 4 ring mirrored mirrored
    xmtc pfet_01v8 1 4 ring timing mirrored
}
set cursor 1.2
set previous ""
set locals {}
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
    set supply [expr {$p ? "vdd" : "vss"}]
    ring_to $d $line($supply)
    lappend reach($supply) [expr {$y - [dict get $d ring_y]}]
    foreach side {left right} net [list $left $right] {
        if {$net eq "ring"} {
            tie $d $side
        } elseif {[string match p? $net]} {
            set x [expr {$side eq "left" ? $line(left_local) : $line(right_local)}]
            jog $d $side $x
            dict lappend locals $net [list $x $y]
        } else {
            jog $d $side $line($net)
        }
    }
    jog $d gate $line($gate)
    foreach net [lsort -unique [list $left $right $gate]] {
        if {[info exists line($net)]} {lappend reach($net) [expr {$net eq $gate ? [dict get $d gate] : $y}]}
    }
}
dict for {net ends} $locals {
    lassign $ends a b
    wire metal2 0.3 {*}$a {*}$b
}

# keeper at the top, wider than the column; its drain reaches the timing line on metal2
set xmtk [device xmtk pfet_01v8 13.0 [expr {$cursor + 1.305}] 0.42 20]
tie $xmtk left
ring_to $xmtk $line(vdd)
set y [dict get $xmtk y]
via 1 2 [expr {13.0 + 10.145}] $y
wire metal2 0.3 $line(timing) $y [expr {13.0 + 10.145}] $y
jog $xmtk gate $line(enable)
lappend reach(timing) $y
lappend reach(enable) [dict get $xmtk gate]
lappend reach(vdd) [expr {$y - [dict get $xmtk ring_y]}]

# eqbottom and leakfoot from the array on metal3
foreach {net c y} [list leakfoot 1 [expr {$array_y - 2.4}] eqbottom 35 [expr {$array_y - 3.4}]] {
    stub $c bottom $y
    via 2 3 [column $c] $y
    wire metal3 0.4 $line($net) $y [column $c] $y
    via 2 3 $line($net) $y
    lappend reach($net) $y
}

# timing from the leak string's top, and up to the capacitors
set timing_top [expr {$array_y + 141.9}]
stub 33 top $timing_top
wire metal2 0.3 $line(timing) $timing_top [column 33] $timing_top
lappend reach(timing) $timing_top

# capacitors over the array, bottom plates on vss
# the generator stops at 30 um, so each 50 x 50 timer cap is four 25 x 25 units;
# lvs adds the areas of parallel units
proc cap {name w x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
}
set columns {26.0 54.06 82.12}
set row_y {149.4 122.8 96.2}
set index 0
foreach {r k} {0 0 0 1 0 2 1 0 1 1 1 2 2 0 2 1} {
    set x [lindex $columns $k]
    set y [lindex $row_y $r]
    cap [expr {$index < 4 ? "xct_$index" : "xct2_[expr {$index - 4}]"}] 25 $x $y
    incr index
    # top plates joined along each column and across the top, bottom plates through the gaps
    wire metal4 2.0 [expr {$x + 13.0}] [expr {$y + 12.7}] [expr {$x + 13.0}] 175.7
    if {$k < 2} {rect metal3 [expr {$x + 26.0}] [expr {$y + 2.0}] [expr {$x + 29.0}] [expr {$y + 4.0}]}
    if {$r < 2 && !($r == 1 && $k == 2)} {rect metal3 [expr {$x + 2.0}] [expr {$y - 2.0}] [expr {$x + 4.0}] [expr {$y + 1.0}]}
}
rect metal4 [expr {[lindex $columns 0] + 12.0}] 175.1 [expr {[lindex $columns 2] + 14.0}] 176.1
set y [expr {[lindex $row_y 0] + 12.7}]
via 2 4 $line(timing) $y
rect metal4 [expr {$line(timing) - 0.3}] [expr {$y - 0.3}] [expr {[lindex $columns 0] + 1.0}] [expr {$y + 0.3}]

cap xce 30 26.0 38.5
rect metal3 27.0 68.0 29.0 97.0
rect metal4 [expr {$line(enable) - 0.3}] 52.9 27.0 53.5
via 2 4 $line(enable) 53.2
lappend reach(enable) 53.2

cap xcl1 13 104.0 38.5
rect metal3 57.0 39.5 105.0 41.5
rect metal3 116.7 36.2 117.3 39.0
via 2 3 $spine(vss) 36.5
rect metal4 112.0 33.7 113.0 39.2
rect metal4 112.0 33.7 [expr {$spine(vdiv) + 0.3}] 34.3
via 2 4 $spine(vdiv) 34.0

# channel: enable across to the midpoint switch, vss across to the divider's spine
wire metal3 0.4 $line(enable) 2.6 111.0 2.6
via 2 3 $line(enable) 2.6
wire metal3 0.5 $line(vss) 4.2 $spine(vss) 4.2
via 2 3 $line(vss) 4.2
via 2 3 $spine(vss) 4.2
lappend reach(vss) 4.2

# lines, the port lines down to the bottom edge
foreach net {timing mirrored eqbottom leakfoot} {
    set ends [lsort -real $reach($net)]
    wire metal2 0.3 $line($net) [lindex $ends 0] $line($net) [lindex $ends end]
}
foreach net {vdd vss count reset pd enable} {
    set top [lindex [lsort -real $reach($net)] end]
    set half [expr {$net in {vdd vss} ? 1.0 : 0.25}]
    rect metal2 [expr {$line($net) - $half}] 0 [expr {$line($net) + $half}] $top
}

foreach cut $cuts {
    rect {*}$cut
}

# ports in the schematic's order, labelled where they reach the bottom edge
set index 1
foreach {name x half} [list vdd $line(vdd) 1.0 vss $line(vss) 1.0 ve1 $spine(ve1) 0.25 \
        vdiv $spine(vdiv) 0.25 count $line(count) 0.25 reset $line(reset) 0.25 \
        pd $line(pd) 0.25 enable $line(enable) 0.25] {
    box [format %.3fum [expr {$x - $half}]] 0um [format %.3fum [expr {$x + $half}]] 0.5um
    label $name center metal2
    port make $index
    incr index
}

select top cell
gds write build/layout/gm_divider.gds
quit -noprompt
