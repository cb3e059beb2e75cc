namespace eval ::belstack::layout {
    # the block around stack_core, um
    variable block {
        core_gap 2.0 channel 3.0 line 0.6 riser 0.35 column_gap 1.0 tap_gap 1.0 output 1.5 row_gap 0.25
        well_gap 0.35 well_over 0.4 region_gap 1.5 passive_gap 2.5 core_side 2.0 mim_space 1.6
    }
}

# a pin's rectangle in a drawing
proc ::belstack::layout::pinbox {drawing net} {
    foreach item $drawing {
        if {[lindex $item 0] eq "pin" && [lindex $item 1] eq $net} { return [lrange $item 3 6] }
    }
    error "layout: the drawing has no pin $net"
}

# a label that is no port, for a node that a bench probes
proc ::belstack::layout::name {net layer x1 y1 x2 y2} {
    emit name $net $layer [number $x1] [number $y1] [number $x2] [number $y2]
}

# a straight run of tap along x1..x2, contacted up to metal1
proc ::belstack::layout::tapstrip {type x1 y1 x2 y2} {
    set diffusion [dict get {p psubdiff n nsubdiff} $type]
    set contact [dict get {p psubdiffcont n nsubdiffcont} $type]
    foreach layer [list $diffusion locali metal1] { rect $layer $x1 $y1 $x2 $y2 }
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y1 + 0.3}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y2 - 0.27}] [expr {$x2 - 0.13}] [expr {$y2 - 0.1}]
}

# via1 along each stripe of a device, and a metal2 line from it to TARGET for the stripes from FIRST
proc ::belstack::layout::lines {device first target} {
    lassign [dict get $device diffusion] d1 d2
    set middle [expr {($d1 + $d2) / 2.0}]
    set stripes [dict get $device stripes]
    for {set k $first} {$k < [llength $stripes]} {incr k 2} {
        lassign [lindex $stripes $k] left right
        set centre [expr {($left + $right) / 2.0}]
        via via1 $centre $middle 0 [expr {max(0.26, $d2 - $d1 - 0.3)}]
        rect metal2 [expr {$centre - 0.18}] [expr {min($middle, $target)}] [expr {$centre + 0.18}] [expr {max($middle, $target)}]
    }
}

# the gate pad rows of a device joined to a bar of metal1 on its left
proc ::belstack::layout::rows {device bar} {
    foreach {row pads} {top_row top_pads bottom_row bottom_pads} {
        if {![llength [dict get $device $pads]]} continue
        lassign [dict get $device $row] y1 y2
        rect metal1 $bar $y1 [lindex [dict get $device $pads] end 1] $y2
    }
}

# the driver: one inverter a column, nfets on the substrate above the block's ring, pfets in one n-well
# above the output straps, an n+ tap row on vdd at the top; each output strap runs on to the next gate bar
proc ::belstack::layout::driver {sizing x0 ring_top o} {
    set driver [dict get $sizing driver]
    set l [dict get $driver l]
    set stages [dict get $driver stages]
    set n_height 0.0
    set p_height 0.0
    foreach stage $stages {
        set n_height [expr {max($n_height, [dict get [shape 0 0 [dict get $stage wn] $l [dict get $stage mn] 1 nfet] height])}]
        set p_height [expr {max($p_height, [dict get [shape 0 0 [dict get $stage wp] $l [dict get $stage mp] 1 pfet] height])}]
    }
    set n_top [up [expr {$ring_top + [dict get $o tap_gap] + $n_height}]]
    set strap_low [expr {$n_top + [dict get $o row_gap]}]
    set strap_high [expr {$strap_low + [dict get $o output]}]
    set p_low [up [expr {$strap_high + [dict get $o well_gap]}]]
    set p_top [expr {$p_low + $p_height}]
    set tap_low [expr {$p_top + 0.4}]
    set tap_high [expr {$tap_low + 0.6}]
    set ring_mid [expr {$ring_top - 0.3}]

    set x $x0
    set bars {}
    set index 0
    foreach stage $stages {
        incr index
        set bar $x
        set device_x [expr {$x + 0.7}]
        set n_shape [shape 0 0 [dict get $stage wn] $l [dict get $stage mn] 1 nfet]
        set n [mos xdn$index $device_x [expr {$n_top - [dict get $n_shape height]}] [dict get $stage wn] $l [dict get $stage mn] 1 nfet]
        set p [mos xdp$index $device_x $p_low [dict get $stage wp] $l [dict get $stage mp] 1 pfet]
        lines $n 0 [expr {$strap_low + 0.3}]
        lines $n 1 $ring_mid
        lines $p 0 [expr {$strap_high - 0.3}]
        lines $p 1 [expr {($tap_low + $tap_high) / 2.0}]
        rows $n $bar
        rows $p $bar
        rect metal1 $bar [lindex [dict get $n bottom_row] 0] [expr {$bar + 0.4}] [lindex [dict get $p top_row] 1]
        via via1 [expr {$bar + 0.2}] [expr {($strap_low + $strap_high) / 2.0}]
        set first [expr {min([lindex [dict get $n stripes] 0 0], [lindex [dict get $p stripes] 0 0]) - 0.065}]
        set right [expr {$device_x + max([dict get $n width], [dict get $p width])}]
        lappend bars [list $bar $first $right]
        set x [expr {$right + [dict get $o column_gap]}]
    }
    set x1 [expr {$x - [dict get $o column_gap]}]

    # output straps, each on to the next bar
    for {set k 0} {$k < [llength $bars] - 1} {incr k} {
        lassign [lindex $bars $k] bar first right
        set next [lindex $bars $k+1 0]
        rect metal2 $first $strap_low [expr {$next + 0.4}] $strap_high
    }

    # vss on the ring, vdd on the tap row, both the whole width; each rail also has a metal3 plate over its
    # devices, because a 0.6 um metal2 rail along the row put about 30 Ohm under the last stage and G1
    # sagged to 1.45 V at ss_hot in the extraction with resistance
    set middle [expr {($x0 + $x1) / 2.0}]
    set across [expr {$x1 - $x0 - 0.4}]
    via via1 $middle $ring_mid [expr {$x1 - $x0}] 0.26
    set vss_high [expr {$ring_top + 0.8}]
    rect metal2 $x0 [expr {$ring_top - 0.6}] $x1 $vss_high
    via via2 $middle [expr {$vss_high - 0.35}] $across 0
    rect metal3 $x0 [expr {$vss_high - 0.55}] $x1 [expr {$n_top - 0.1}]
    tapstrip n $x0 $tap_low $x1 $tap_high
    via via1 $middle [expr {($tap_low + $tap_high) / 2.0}] $across 0.26
    set vdd_high [expr {$tap_high + 0.8}]
    rect metal2 $x0 $tap_low $x1 $vdd_high
    via via2 $middle [expr {$vdd_high - 0.35}] $across 0
    rect metal3 $x0 [expr {$p_low + 0.1}] $x1 [expr {$vdd_high - 0.15}]
    set well_top [expr {$tap_high + [dict get $o well_over]}]
    rect nwell [expr {$x0 - [dict get $o well_over]}] [expr {$p_low - 0.2}] [expr {$x1 + [dict get $o well_over]}] $well_top

    # the last strap has metal3 over it too
    lassign [lindex $bars end] bar first right
    via via2 [expr {($first + $right) / 2.0}] [expr {($strap_low + $strap_high) / 2.0}] [expr {$right - $first - 0.4}] [expr {$strap_high - $strap_low - 0.4}]
    rect metal3 $first [expr {$strap_low + 0.1}] $right [expr {$strap_high - 0.1}]
    dict create x0 $x0 x1 $x1 top [expr {max($well_top, $vdd_high)}] input [list $x0 $strap_low $strap_high] \
        output [list $first $right $strap_low $strap_high] vdd [list $tap_low $vdd_high]
}

# stack_switch: stack_core with the driver below its gates' side, the turn-on capacitors, the divider and
# Rc beside it, and the block's p+ ring on vss round all
proc ::belstack::layout::block {sizing core {options {}}} {
    variable defaults
    variable block
    variable kit
    variable drawing {}
    variable pins {}
    set o [dict merge $defaults $block $options]
    set edge [dict get $o edge]
    set ring [dict get $o ring]
    set ring_top [expr {$edge + $ring}]
    set inner [expr {$ring_top + [dict get $o region_gap]}]
    set core_drawing [dict get $core drawing]
    set depth [dict get $sizing depth]
    if {$depth != 4} { error "layout: the block is drawn for a stack of four, not $depth" }

    # driver along the bottom ring
    set driver [driver $sizing [expr {$inner + [dict get $o well_over]}] $ring_top $o]

    # passives above the driver: turn-on capacitors, the divider from g1 up to hv, then Rc
    set floor [expr {[dict get $driver top] + [dict get $o region_gap]}]
    set line [dict get $o line]
    set sides [dict get $sizing turn_on sides]
    set caps {}
    set x $inner
    for {set i $depth} {$i >= 2} {incr i -1} {
        set side [lindex $sides $i-2]
        set riser [expr {$x + 0.3}]
        set c [mim xct$i [expr {$riser + [dict get $o mim_space]}] [expr {$floor + [dict get $o line] + [dict get $o mim_space]}] $side]
        lappend caps [list $i $c $riser]
        set x [expr {[dict get $c x] + [dict get $c width] + [dict get $o passive_gap]}]
    }
    set core_y [expr {$edge}]
    set core_height [dict get $core height]
    set core_ring [expr {$core_y + $core_height - $edge}]
    set low [expr {$floor + $line + 0.6}]
    set high [expr {$core_ring - 0.5}]
    set divider [dict get $sizing divider]
    set rc [dict get $sizing rc]
    set resistors {}
    set names {}
    for {set i 1} {$i <= $depth} {incr i} { lappend names [list xrd$i [dict get $divider length] [dict get $divider width]] }
    lappend names [list xrc [dict get $rc length] [dict get $rc width]]
    set room [expr {$high - $low - 2 * [dict get $kit resistor_end]}]
    foreach part $names {
        lassign $part name total width
        set segments [expr {int(ceil($total / $room - 1e-9))}]
        if {$segments % 2 == 0} { incr segments }
        set r [resistor $name $x $low $width $segments [snap [expr {$total / $segments}]]]
        dict set resistors $name $r
        set x [expr {$x + [dict get $r width] + [dict get $o passive_gap]}]
    }
    set core_x [up [expr {max($x - [dict get $o passive_gap] + [dict get $o core_gap], [dict get $driver x1] + [dict get $o well_over] + [dict get $o core_gap])}]]
    set width [up [expr {$core_x + [dict get $core width] + [dict get $o core_side]}]]
    set hv_y [expr {$core_ring + 0.5 + $line / 2.0}]
    set out_y [expr {$hv_y + $line / 2.0 + 0.6 + 0.4}]
    set height [up [expr {$core_ring + [dict get $o channel] + $ring + $edge}]]
    emit use stack_core [number $core_x] [number $core_y]

    # the core's pins where the block places them
    set place {apply {{box dx dy} {lassign $box x1 y1 x2 y2; list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]}}}
    foreach net [concat {hv out vss} [lmap i [iota 1 $depth] {set _ g$i}] [lmap i [iota 1 [expr {$depth - 1}]] {set _ d$i}]] {
        dict set at $net [{*}$place [pinbox $core_drawing $net] $core_x $core_y]
    }

    # gate lines from the core's pins out over the passives
    set lines {}
    for {set i 2} {$i <= $depth} {incr i} {
        lassign [dict get $at g$i] gx1 gy1 gx2 gy2
        set gy [expr {($gy1 + $gy2) / 2.0}]
        if {$gy - $line / 2.0 < $low + 1.0} { error "layout: the core's g$i pin lies below the block's passives" }
        dict set lines g$i $gy
    }
    dict set lines hv $hv_y

    # g1: the driver's last strap on to the core's pin and up to the capacitors' bottom plates
    lassign [dict get $driver output] ox1 ox2 os1 os2
    lassign [dict get $at g1] gx1 gy1 gx2 gy2
    set column [list [expr {$core_x + 0.5}] [expr {$core_x + $edge + 0.5}]]
    rect metal2 $ox1 $os1 [lindex $column 1] $os2
    if {$gy2 > $floor - 0.3} { error "layout: the core's g1 pin lies above the block's passives" }
    rect metal2 [lindex $column 0] $os1 [lindex $column 1] [expr {$floor + $line}]
    set g1_y [expr {$floor + $line / 2.0}]
    rect metal3 $inner $floor [lindex $column 1] [expr {$floor + $line}]
    via via2 [expr {[lindex $column 0] + 1.0}] $g1_y 1.2 0
    name g1 metal2 [lindex $column 0] $os1 [lindex $column 1] $os2

    # turn-on capacitors: the bottom plate's metal4 strip down to the g1 line, the top plate out on metal4
    # to a riser; metal3 keeps the MIM spacing from every plate
    foreach cap $caps {
        lassign $cap i c riser
        set strip [expr {[dict get $c x] + [dict get $c width] - 0.265}]
        rect metal4 [expr {$strip - 0.24}] [expr {$g1_y - 0.21}] [expr {$strip + 0.24}] [expr {[dict get $c y] + 1.0}]
        via via3 $strip $g1_y
        set plate_low [expr {[dict get $c y] + 0.6}]
        set plate_high [expr {[dict get $c y] + [dict get $c height] - 0.6}]
        set gy [dict get $lines g$i]
        set vy [expr {min(max($gy, $plate_low), $plate_high)}]
        via via3 $riser $vy
        rect metal4 [expr {$riser - 0.21}] [expr {$vy - 0.3}] [expr {[dict get $c plate] + 0.6}] [expr {$vy + 0.3}]
        set middle [expr {($vy + $gy) / 2.0}]
        set reach [expr {max(abs($vy - $gy) / 2.0 + 0.2, 0.35)}]
        rect metal3 [expr {$riser - 0.2}] [expr {$middle - $reach}] [expr {$riser + 0.2}] [expr {$middle + $reach}]
        via via2 $riser $gy
        dict lappend ends g$i $riser
    }

    # divider and Rc: each end by a metal1 riser from its terminal to its line
    set chain {xrd4 {g4 hv} xrd3 {g4 g3} xrd2 {g2 g3} xrd1 {g2 g1} xrc {out hv}}
    foreach {name nets} $chain {
        set r [dict get $resistors $name]
        foreach end {first last} net $nets {
            lassign [dict get $r $end] tx ty
            via mcon $tx $ty
            set half [dict get $o riser]
            if {$net eq "g1"} {
                rect metal1 [expr {$tx - $half / 2.0}] [expr {$g1_y - 0.2}] [expr {$tx + $half / 2.0}] [expr {$ty + 0.2}]
                stack metal1 metal3 $tx $g1_y
            } elseif {$net eq "out"} {
                rect metal1 [expr {$tx - $half / 2.0}] [expr {$ty - 0.2}] [expr {$tx + $half / 2.0}] [expr {$out_y + 0.2}]
                stack metal1 metal3 $tx $out_y
                dict set ends out $tx
            } else {
                set ly [dict get $lines $net]
                rect metal1 [expr {$tx - $half / 2.0}] [expr {min($ty, $ly) - 0.2}] [expr {$tx + $half / 2.0}] [expr {max($ty, $ly) + 0.2}]
                via via1 $tx $ly
                dict lappend ends $net $tx
            }
        }
    }
    for {set i 2} {$i <= $depth} {incr i} {
        set gy [dict get $lines g$i]
        lassign [dict get $at g$i] gx1 gy1 gx2 gy2
        set from [expr {[tcl::mathfunc::min {*}[dict get $ends g$i]] - 0.2}]
        rect metal2 $from [expr {$gy - $line / 2.0}] $gx2 [expr {$gy + $line / 2.0}]
        name g$i metal2 $from [expr {$gy - $line / 2.0}] [expr {$from + 0.5}] [expr {$gy + $line / 2.0}]
    }

    # hv and out in the channel above the core, and up to the block's top edge
    lassign [dict get $at hv] hx1 hy1 hx2 hy2
    set from [expr {[tcl::mathfunc::min {*}[dict get $ends hv]] - 0.2}]
    rect metal2 $from [expr {$hv_y - $line / 2.0}] $hx2 [expr {$hv_y + $line / 2.0}]
    rect metal2 $hx1 $hy1 $hx2 [expr {$height - $edge}]
    pin hv metal2 $hx1 [expr {$height - $edge - 0.5}] $hx2 [expr {$height - $edge}]
    lassign [dict get $at out] ux1 uy1 ux2 uy2
    rect metal3 [expr {[dict get $ends out] - 0.2}] [expr {$out_y - 0.4}] $ux2 [expr {$out_y + 0.4}]
    rect metal3 $ux1 $uy1 $ux2 [expr {$height - $edge}]
    pin out metal3 $ux1 [expr {$height - $edge - 0.5}] $ux2 [expr {$height - $edge}]

    # vss: the core's plate down to the block's ring; vdd and fire at the left edge
    lassign [dict get $at vss] sx1 sy1 sx2 sy2
    rect metal2 $sx1 $edge $sx2 $sy2
    via via1 [expr {($sx1 + $sx2) / 2.0}] [expr {$edge + $ring / 2.0}] [expr {$sx2 - $sx1 - 0.4}] 0.26
    pin vss metal2 $sx1 $edge $sx2 $ring_top
    lassign [dict get $driver vdd] v1 v2
    rect metal2 $edge $v1 [dict get $driver x0] $v2
    pin vdd metal2 $edge $v1 [expr {$edge + 0.5}] $v2
    lassign [dict get $driver input] fx f1 f2
    rect metal2 $edge $f1 [expr {$fx + 0.4}] $f2
    pin fire metal2 $edge $f1 [expr {$edge + 0.5}] $f2

    # probed drains
    for {set i 1} {$i < $depth} {incr i} {
        rect metal3 {*}[dict get $at d$i]
        name d$i metal3 {*}[dict get $at d$i]
    }

    # the block's ring
    tapring p $edge $edge [expr {$width - $edge}] [expr {$height - $edge}] $ring
    dict create drawing $drawing pins $pins width $width height $height core [list $core_x $core_y]
}

proc ::belstack::layout::iota {from to} {
    set values {}
    for {set k $from} {$k <= $to} {incr k} { lappend values $k }
    return $values
}
