load gm_ready -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc vwire {layer width x y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# cuts are painted last because metal painted over a cut replaces it
set cuts {}
proc via {level x y} {
    lassign [dict get {
        1 {metal1 0.26 0.32 metal2 0.26 0.32 0.26}
        2 {metal2 0.28 0.37 metal3 0.33 0.33 0.28}
        3 {metal3 0.32 0.38 metal4 0.33 0.33 0.32}
    } $level] low low_w low_h high high_w high_h cut
    pad $low $x $y $low_w $low_h
    pad $high $x $y $high_w $high_h
    lappend ::cuts [list via$level $x $y $cut $cut]
}

# rows and channel
set rail_bottom 0.6
set track_base 3.8
set track_pitch 1.0
set row_top 14.5
set rail_top [expr {$row_top + 3.66}]

array set track {
    ve1 0 sensed 0 pd 0 clear2b 0 busy 0 ready 0
    sensed_ref 1 headroomb 1 fallenb 1 clear1a 1 clear1c 1 clear2a 1 clear2 1 settle 1
    replica 2 headroom 2 settlesource 2
    nbias 3 vg 3 fallen 3 kick 3 settlestack 3 settleb 3
    sinkstack 4 ctail 4 fall 4
    pbias 5
    falling 6 busystack 6
    clear1b 7 clear1 7
    hold 8
    limit 9
    enable 10
}
proc track_y {net} { expr {$::track_base + $::track_pitch * $::track($net)} }

# a net's track runs between the farthest of its drops
proc reach {net x} { lappend ::reach($net) $x }

# top row: channel below, vdd rail above; bottom row: channel above, vss rail below
# bottom row drops climb on metal4 so that they never meet the top row's metal2
proc drop {row net x y} {
    if {$row eq "top"} {
        if {$net eq "vdd"} {
            via 1 $x $y
            vwire metal2 0.2 $x $y [expr {$::rail_top + 0.2}]
            via 1 $x [expr {$::rail_top + 0.2}]
            return
        }
        via 1 $x $y
        vwire metal2 0.2 $x $y [track_y $net]
        via 2 $x [track_y $net]
    } else {
        if {$net eq "vss"} {
            via 1 $x $y
            vwire metal2 0.2 $x 0.4 $y
            via 1 $x 0.4
            return
        }
        via 1 $x $y
        via 2 $x $y
        via 3 $x $y
        pad metal3 $x $y 0.33 0.75
        vwire metal4 0.3 $x $y [track_y $net]
        via 3 $x [track_y $net]
    }
    reach $net $x
}

# one finger with its own guard ring, whose corner sits at x on the row's ring line
proc device {row x name type w l d g s body} {
    set half [expr {$type eq "pfet" ? 0.83 : 0.785}]
    set gate_offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set ring [expr {$row eq "top" ? $::row_top : $::rail_bottom}]
    set cx [expr {$x + $l / 2.0 + 0.715}]
    set cy [expr {$ring + $w / 2.0 + $half}]
    set right [expr {$x + $l + 1.43}]
    set ::at($name) $x
    set ::end($name) $right
    box [format %.3fum $x] [format %.3fum $ring] [format %.3fum $x] [format %.3fum $ring]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        {*}[expr {$type eq "pfet" ? {viagt 100} : {viagb 100}}]
    if {$body eq "vdd"} {
        rect metal1 $x [expr {$ring + $w + 2 * $half - 0.115}] $right [expr {$::rail_top + 0.5}]
    }

    # gate contact on the channel side, or the rail side for a tied-off gate
    set toward [expr {$row eq "top" || $g eq "vss" ? -1 : 1}]
    set gate_y [expr {$cy + $toward * ($w / 2.0 + $gate_offset)}]
    pad metal1 $cx $gate_y 0.32 0.26

    set side [expr {$l / 2.0 + 0.145}]
    foreach net [list $d $g $s] xt [list [expr {$cx - $side}] $cx [expr {$cx + $side}]] \
            yt [list $cy $gate_y $cy] {
        if {$row eq "bottom" && $l < 1 && $net ne $g && $net ne "vss"} {
            # a short gate leaves no room for a second metal4 drop, so the drain climbs on metal2
            via 1 $xt $yt
            vwire metal2 0.2 $xt $yt [track_y $net]
            via 2 $xt [track_y $net]
            reach $net $xt
        } else {
            drop $row $net $xt $yt
        }
    }
    return $right
}

# rings of unequal height stand apart, since their tap contacts would not line up
proc row {row x devices} {
    set height {}
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            set height {}
            continue
        }
        set w [lindex $entry 2]
        if {$height ne "" && $height != $w} {
            set x [expr {$x + 0.5}]
        }
        set height $w
        set x [device $row $x {*}$entry]
    }
    return $x
}

# replica, comparator pair between dummies, then the detector, logic and delay
row top 3.0 {
    {xmrf nfet 2 20 vdd ve1 replica vss}
    {xmrs1 nfet 1 20 replica nbias sinkstack vss}
    {gap 1.5}
    {xmct pfet 2 4 ctail pbias vdd vdd}
    {gap 2.0}
    {dummy_pa pfet 1 1 ctail ctail ctail ctail}
    {xmca1 pfet 1 1 sensed vg ctail ctail}
    {xmca2 pfet 1 1 sensed vg ctail ctail}
    {xmcb pfet 1 1 sensed_ref replica ctail ctail}
    {xmca3 pfet 1 1 sensed vg ctail ctail}
    {xmca4 pfet 1 1 sensed vg ctail ctail}
    {dummy_pb pfet 1 1 ctail ctail ctail ctail}
    {gap 2.0}
    {xmsp pfet 1 4 headroomb pbias vdd vdd}
    {xmhp pfet 0.42 1 headroom headroomb vdd vdd}
    {xmfs pfet 2 4 fall pbias vdd vdd}
    {xmfu pfet 1 4 fallen pbias vdd vdd}
    {xmf1p pfet 0.42 1 fallenb fallen vdd vdd}
    {xmf2p pfet 0.42 1 falling fallenb vdd vdd}
    {xp1a pfet 0.42 1 clear1a pd vdd vdd}
    {xp1b pfet 0.42 1 clear1b kick clear1a vdd}
    {xp1c pfet 0.42 1 clear1c hold clear1b vdd}
    {xp1d pfet 0.42 1 clear1 falling clear1c vdd}
    {xp2a pfet 0.42 1 clear2a limit vdd vdd}
    {xp2b pfet 0.42 1 clear2b headroom clear2a vdd}
    {xp2c pfet 0.42 1 clear2 enable clear2b vdd}
    {xpba pfet 0.42 1 busy clear1 vdd vdd}
    {xpbb pfet 0.42 1 busy clear2 vdd vdd}
    {xmss1 pfet 1 4 settlestack pbias vdd vdd}
    {xmss2 pfet 1 4 settlesource pbias settlestack vdd}
    {xmsw pfet 0.42 1 settle busy settlesource vdd}
    {xmo1p pfet 0.42 4 settleb settle vdd vdd}
    {xmo2p pfet 1 0.5 ready settleb vdd vdd}
}

# comparator load between dummies, then the nfets of the same stages with room
# for the logic's pins
row bottom 6.5 {
    {dummy_na nfet 1 4 vss vss vss vss}
    {xmcd1 nfet 1 4 sensed_ref sensed_ref vss vss}
    {xmcd2 nfet 1 4 sensed_ref sensed_ref vss vss}
    {xmcm nfet 1 4 sensed sensed_ref vss vss}
    {xmcd3 nfet 1 4 sensed_ref sensed_ref vss vss}
    {xmcd4 nfet 1 4 sensed_ref sensed_ref vss vss}
    {dummy_nb nfet 1 4 vss vss vss vss}
    {xmrs2 nfet 1 20 sinkstack nbias vss vss}
    {xmsn nfet 0.42 1 headroomb sensed vss vss}
    {xmsd nfet 0.42 1 headroomb pd vss vss}
    {xmhn nfet 0.42 1 headroom headroomb vss vss}
    {xmfd nfet 1 4 fall fall vss vss}
    {xmfm1 nfet 1 4 fallen fall vss vss}
    {xmfm2 nfet 1 4 fallen fall vss vss}
    {xmfp nfet 0.42 1 fallen pd vss vss}
    {xmf1n nfet 0.42 1 fallenb fallen vss vss}
    {xmf2n nfet 0.42 1 falling fallenb vss vss}
    {gap 12.0}
    {xn1a nfet 0.42 1 clear1 pd vss vss}
    {xn1b nfet 0.42 1 clear1 kick vss vss}
    {xn1c nfet 0.42 1 clear1 hold vss vss}
    {xn1d nfet 0.42 1 clear1 falling vss vss}
    {xn2a nfet 0.42 1 clear2 limit vss vss}
    {xn2b nfet 0.42 1 clear2 headroom vss vss}
    {xn2c nfet 0.42 1 clear2 enable vss vss}
    {xnba nfet 0.42 1 busy clear1 busystack vss}
    {xnbb nfet 0.42 1 busystack clear2 vss vss}
    {xmsr nfet 0.42 1 settle busy vss vss}
    {xmo1n nfet 0.42 4 settleb settle vss vss}
    {xmo2n nfet 0.42 0.5 ready settleb vss vss}
}

# the pair's well onto ctail between the first dummy and the pair
set x $at(xmca1)
set y [expr {$row_top + 2.66}]
rect metal1 $at(dummy_pa) [expr {$y - 0.115}] $end(dummy_pb) [expr {$y + 0.115}]
via 1 $x $y
vwire metal2 0.2 $x $y [track_y ctail]
via 2 $x [track_y ctail]

# capacitors, delay beside the channel and detector beyond it
# unrelated metal3 keeps 1.2 um from a bottom plate and 1.34 um from its top
# (capm.2b, capm.11), so the stacks stand 1.8 um off and the plates 3.4 um apart
set delay_x 146.5
set detector_x [format %.3f [expr {$delay_x + 17.86 + 3.4}]]
set cap_y 0.3
box ${delay_x}um ${cap_y}um ${delay_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w 16 l 16
box ${detector_x}um ${cap_y}um ${detector_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf w 22 l 22

# settle onto the delay's top plate
set x [expr {$delay_x - 1.8}]
reach settle $x
via 3 $x [track_y settle]
rect metal4 [expr {$x - 0.165}] [expr {[track_y settle] - 0.2}] [expr {$delay_x + 1.0}] [expr {[track_y settle] + 0.2}]

# fall under the delay capacitor to the detector's bottom plate
reach fall $x
via 2 $x [track_y fall]
set y [track_y fall]
rect metal2 $x [expr {$y - 0.15}] [expr {$detector_x - 0.8}] [expr {$y + 0.15}]
via 2 [expr {$detector_x - 0.8}] $y
rect metal3 [expr {$detector_x - 1.0}] [expr {$y - 0.25}] $detector_x [expr {$y + 0.25}]

# vss onto the delay's bottom plate
set x [expr {$delay_x - 0.8}]
via 1 $x 0.45
via 2 $x 0.45
rect metal3 [expr {$x - 0.3}] $cap_y $delay_x 0.8

# vdd onto the detector's top plate
set x [expr {$detector_x - 1.7}]
set y [expr {$rail_top + 0.2}]
via 1 $x $y
via 2 $x $y
pad metal3 $x $y 0.5 0.5
via 3 $x $y
rect metal4 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$detector_x + 1.0}] [expr {$y + 0.2}]

# rails
rect metal1 3.3 0 [expr {$delay_x - 0.5}] [expr {$rail_bottom + 0.115}]
rect metal1 0.5 [expr {$rail_top - 0.115}] [expr {$detector_x - 0.9}] [expr {$rail_top + 0.5}]

# signal pins drop from their tracks where the bottom row leaves room
array set pin_x {
    ve1 11.93 nbias 33.65 vg 73.98 pbias 85.09
    pd 99.88 kick 102.31 hold 104.74 limit 107.17 enable 109.6 ready 143.9
}
foreach net [array names pin_x] {
    set x $pin_x($net)
    vwire metal2 0.5 $x 0 [track_y $net]
    via 2 $x [track_y $net]
    reach $net $x
}

# vdd from the top rail; vss from the bottom rail up to the replica's ring
rect metal2 0.5 0 2.5 [expr {$rail_top + 0.5}]
lappend cuts [list via1 1.5 [expr {$rail_top + 0.2}] 1.6 0.26]
rect metal2 3.5 0 5.5 [expr {$row_top + 0.2}]
rect metal1 3.5 [expr {$row_top - 0.16}] 5.5 [expr {$row_top + 0.16}]
rect metal1 $at(xmrf) [expr {$row_top - 0.115}] $end(xmrs1) [expr {$row_top + 0.115}]
lappend cuts [list via1 4.5 0.35 1.6 0.26]
lappend cuts [list via1 4.5 $row_top 1.6 0.26]

# tracks
foreach net [array names reach] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    if {$high - $low < 1.0} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 0.5}]
        set high [expr {$middle + 0.5}]
    }
    rect metal3 [expr {$low - 0.2}] [expr {[track_y $net] - 0.2}] [expr {$high + 0.2}] [expr {[track_y $net] + 0.2}]
}

foreach cut $cuts {
    pad {*}$cut
}

# ports at the bottom edge
set index 1
foreach {net x width} [list vdd 1.5 2.0 vss 4.5 2.0 pd $pin_x(pd) 0.5 kick $pin_x(kick) 0.5 \
        hold $pin_x(hold) 0.5 limit $pin_x(limit) 0.5 enable $pin_x(enable) 0.5 vg $pin_x(vg) 0.5 \
        ve1 $pin_x(ve1) 0.5 nbias $pin_x(nbias) 0.5 pbias $pin_x(pbias) 0.5 ready $pin_x(ready) 0.5] {
    rect metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 0.3
    label $net s metal2
    port make $index
    incr index
}

select top cell
gds write build/layout/gm_ready.gds
quit -noprompt
