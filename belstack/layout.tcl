namespace eval ::belstack::layout {
    variable grid 0.005

    # drawn widths and clearances, um
    variable defaults {
        well_out 0.4 well_in 1.6 strip 2.0 ring 0.6 ring_gap 0.4 margin 0.5 gap 0.6
        substrate_gap 2.5 bar 0.4 strap 0.8 strap_max 3.0 trunk 0.6 trunk_pitch 1.6 channel 2.0
        level 0.5 level_pitch 0.9 resistor_gap 2.5 cap_gap 2.5 edge 2.0 pnp_space 4.5 exit 1.2 pin_over 1.0
    }

    # the kit generators' own geometry, um: finger pitch beyond the gate, pad rows, resistor segment
    # pitch and end regions, MIM plate margins and largest side, the pnp cell's side, array pitch, base
    # inset, emitter metal and the first gap between tap contacts with its height on the base and collector rings
    variable kit {
        diffusion 0.29 effl 0.185 interleave 0.26 pad_row 0.44 extension 0.13 stripe_in 0.03 stripe 0.23
        pad_low 0.05 pad_high 0.28 pad_min 0.29 pad_trim 0.04
        pfet_inset 0.18 pfet_pad_row 0.5 pfet_pad_low 0.065 pfet_pad_high 0.295
        segment_pitch 0.83 resistor_end 2.68 terminal 0.35 terminal_length 2.16
        mim_right 1.865 mim_top 0.405 plate_in 0.395 mim_max 30.0
        pnp_device pnp_05v5_W3p40L3p40 pnp_side 6.7 pnp_pitch 6.44 pnp_base_in 0.765 pnp_emitter {1.825 4.875}
        pnp_base {1.91 5.575} pnp_collector {0.865 6.31} pnp_contact_pitch 0.45
        licon_pitch 0.34 licon_end 0.27 mcon_pitch 0.36 mcon_end 0.26
    }
    # cut arrays that Magic's GDS output makes of a contact area: cut side, pitch and border, um
    variable cuts {
        via1 {0.15 0.32 0.055} via2 {0.2 0.4 0.04}
    }
    # the kit's extraction values that the path resistances take: contacts a cut, sheets a square
    variable values {
        licon {contact ndc} mcon {contact mcon} via1 {contact m2c} via2 {contact m3c}
        metal1 {resist (allm1)/metal1} metal2 {resist (allm2)/metal2} metal3 {resist (allm3)/metal3}
    }
}

# grid
proc ::belstack::layout::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

proc ::belstack::layout::up {value} {
    variable grid
    expr {ceil($value / $grid - 1e-6) * $grid}
}

proc ::belstack::layout::number {value} {
    format %.3f [snap $value]
}

# an area or perimeter, which lies on no grid
proc ::belstack::layout::measure_text {value} {
    format %.4f $value
}

# drawing list
proc ::belstack::layout::emit {args} {
    variable drawing
    lappend drawing $args
}

proc ::belstack::layout::rect {layer x1 y1 x2 y2} {
    emit rect $layer [number [expr {min($x1, $x2)}]] [number [expr {min($y1, $y2)}]] \
        [number [expr {max($x1, $x2)}]] [number [expr {max($y1, $y2)}]]
}

# a contact centred at x y, with the metals around it drawn first; the centre and the sides are put on
# the grid before the edges are taken, since an edge rounded inwards leaves a contact smaller than one cut,
# which Magic writes with no cut (a via3 of 0.315 um lost the MIM top plate of d3 that way)
proc ::belstack::layout::via {kind x y {across 0} {along 0}} {
    set sizes {mcon {0.17 locali 0.0 metal1 0.12} via1 {0.26 metal1 0.1 metal2 0.1}
        via2 {0.28 metal2 0.1 metal3 0.1} via3 {0.32 metal3 0.1 metal4 0.1}}
    lassign [dict get $sizes $kind] cut below below_more above above_more
    set x [snap $x]
    set y [snap $y]
    set half_x [snap [expr {max($cut, [up $across]) / 2.0}]]
    set half_y [snap [expr {max($cut, [up $along]) / 2.0}]]
    foreach {layer more} [list $below $below_more $above $above_more] {
        set grow [expr {$more / 2.0}]
        rect $layer [expr {$x - $half_x - $grow}] [expr {$y - $half_y - $grow}] [expr {$x + $half_x + $grow}] [expr {$y + $half_y + $grow}]
    }
    rect $kind [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# a stack of contacts from one metal to another, offset so that no two cuts sit on each other
proc ::belstack::layout::stack {from to x y} {
    set order {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set index $first} {$index < $last} {incr index} {
        via [lindex $cuts $index] [expr {$x + 0.45 * ($index - $first)}] $y
        if {$index + 1 < $last} {
            rect [lindex $order $index+1] [expr {$x + 0.45 * ($index - $first) - 0.19}] [expr {$y - 0.19}] \
                [expr {$x + 0.45 * ($index - $first + 1) + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# frame of four sides
proc ::belstack::layout::frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# tap ring: p+ (body, substrate) or n+ (well), contacted up to metal1 along its whole length
proc ::belstack::layout::tapring {type x1 y1 x2 y2 width} {
    set diffusion [dict get {p psubdiff n nsubdiff} $type]
    set contact [dict get {p psubdiffcont n nsubdiffcont} $type]
    frame $diffusion $x1 $y1 $x2 $y2 $width
    frame locali $x1 $y1 $x2 $y2 $width
    frame metal1 $x1 $y1 $x2 $y2 $width
    # tap contacts and mcon side by side: neither sits on the other
    frame $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}] 0.17
    set inset [expr {$width - 0.27}]
    frame mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] 0.17
}

proc ::belstack::layout::pin {net layer x1 y1 x2 y2} {
    variable pins
    lappend pins $net
    emit pin $net $layer [number $x1] [number $y1] [number $x2] [number $y2]
}

# kit devices, as the generators draw them from their lower left corner
proc ::belstack::layout::mos {name x y w l fingers {bottom 1} {type nfet}} {
    emit device $name ${type}_01v8 [number $x] [number $y] [list w [number $w] l [number $l] nf $fingers m 1 guard 0 botc $bottom]
    shape $x $y $w $l $fingers $bottom $type
}

# the pfet generator draws its n-well round the device, so the diffusion and pad rows sit further in
proc ::belstack::layout::shape {x y w l fingers {bottom 1} {type nfet}} {
    variable kit
    set half_w [up [expr {$w / 2.0}]]
    set drawn_w [expr {2 * $half_w}]
    set effective [expr {$fingers > 1 ? max($l, [dict get $kit effl]) : $l}]
    set pitch [expr {2 * [up [expr {$effective / 2.0}]] + [dict get $kit diffusion]}]
    set rows [dict create pad_row [dict get $kit pad_row] pad_low [dict get $kit pad_low] pad_high [dict get $kit pad_high]]
    set inset 0.0
    if {$type eq "pfet"} {
        if {!$bottom} { error "layout: no pfet shape without its bottom pad row" }
        set inset [dict get $kit pfet_inset]
        set rows [dict create pad_row [dict get $kit pfet_pad_row] pad_low [dict get $kit pfet_pad_low] pad_high [dict get $kit pfet_pad_high]]
    } elseif {$type ne "nfet"} {
        error "layout: no shape for a device of type $type"
    }
    set width [expr {$fingers * $pitch + [dict get $kit diffusion] + 2 * $inset}]
    set x [expr {$x + $inset}]
    set low [expr {$bottom ? [dict get $rows pad_row] : [dict get $kit extension]}]
    set height [expr {$low + $drawn_w + [dict get $rows pad_row]}]
    set interleaved [expr {$fingers > 1 && $l < [dict get $kit interleave]}]
    set pad [expr {max([dict get $kit pad_min], $l - [dict get $kit pad_trim])}]
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [expr {$x + $k * $pitch + [dict get $kit stripe_in]}]
        lappend stripes [list $left [expr {$left + [dict get $kit stripe]}]]
    }
    set top_pads {}
    set bottom_pads {}
    for {set j 0} {$j < $fingers} {incr j} {
        set centre [expr {$x + [dict get $kit diffusion] + $j * $pitch + ($pitch - [dict get $kit diffusion]) / 2.0}]
        set span [list [expr {$centre - $pad / 2.0}] [expr {$centre + $pad / 2.0}]]
        if {!$interleaved || $j % 2 == 1} { lappend top_pads $span }
        if {$bottom && (!$interleaved || $j % 2 == 0)} { lappend bottom_pads $span }
    }
    dict create x [expr {$x - $inset}] y $y width $width height $height top [expr {$y + $height}] \
        diffusion [list [expr {$y + $low}] [expr {$y + $low + $drawn_w}]] stripes $stripes \
        top_row [list [expr {$y + $height - [dict get $rows pad_high]}] [expr {$y + $height - [dict get $rows pad_low]}]] \
        bottom_row [list [expr {$y + [dict get $rows pad_low]}] [expr {$y + [dict get $rows pad_high]}]] \
        top_pads $top_pads bottom_pads $bottom_pads
}

# a single-finger device turned a quarter clockwise about its lower left corner, as Magic's rotate 90
# leaves it: the first stripe on top, the second below, the pad row as a column on the right
proc ::belstack::layout::turned {x y w l} {
    set flat [shape 0 0 $w $l 1 0]
    set across [dict get $flat width]
    lassign [dict get $flat diffusion] d1 d2
    lassign [dict get $flat top_row] r1 r2
    lassign [lindex [dict get $flat top_pads] 0] p1 p2
    set bars {}
    foreach stripe [dict get $flat stripes] {
        lassign $stripe s1 s2
        lappend bars [list [expr {$x + $d1}] [expr {$y + $across - $s2}] [expr {$x + $d2}] [expr {$y + $across - $s1}]]
    }
    dict create x $x y $y width [dict get $flat height] height $across top [lindex $bars 0] bottom [lindex $bars 1] \
        pad [list [expr {$x + $r1}] [expr {$y + $across - $p2}] [expr {$x + $r2}] [expr {$y + $across - $p1}]]
}

proc ::belstack::layout::clamp {name x y w l} {
    emit device $name nfet_01v8 [number $x] [number $y] [list w [number $w] l [number $l] nf 1 m 1 guard 0 botc 0] turn
    turned $x $y $w $l
}

proc ::belstack::layout::resistor {name x y width segments segment} {
    variable kit
    if {abs($width - 0.35) > 1e-9} { error "layout: no generator for a res_xhigh_po of $width um" }
    set across [expr {$width + ($segments - 1) * [dict get $kit segment_pitch]}]
    set height [expr {$segment + 2 * [dict get $kit resistor_end]}]
    emit device $name res_xhigh_po_0p35 [number $x] [number $y] [list l [number $segment] nx $segments snake 1 guard 0]
    set half [expr {[dict get $kit terminal] / 2.0}]
    set reach [dict get $kit terminal_length]
    dict create x $x y $y width $across height $height \
        first [list [expr {$x + $half}] [expr {$y + $reach / 2.0}]] \
        last [list [expr {$x + $across - $half}] [expr {$y + $height - $reach / 2.0}]]
}

# the generator draws a side above its largest at that largest and goes on, which only LVS would see
proc ::belstack::layout::mim {name x y side} {
    variable kit
    if {$side > [dict get $kit mim_max] + 1e-9} { error "layout: $name needs a MIM side of $side um, over the generator's [dict get $kit mim_max] um" }
    emit device $name cap_mim_m3_1 [number $x] [number $y] [list w [number $side] l [number $side]]
    dict create x $x y $y width [expr {$side + [dict get $kit mim_right]}] height [expr {$side + [dict get $kit mim_top]}] \
        plate [expr {$x + [dict get $kit plate_in]}]
}

# vertical pnp units in a row, the kit's fixed cell: emitter metal1 in the middle, base and collector
# rings in local interconnect only, so mcon and metal1 strips are drawn on their top sides
proc ::belstack::layout::pnp {name x y units} {
    variable kit
    emit device $name [dict get $kit pnp_device] [number $x] [number $y] [list nx $units]
    set pitch [dict get $kit pnp_pitch]
    set side [dict get $kit pnp_side]
    lassign [dict get $kit pnp_emitter] e1 e2
    set emitters {}
    for {set k 0} {$k < $units} {incr k} {
        set left [expr {$x + $k * $pitch}]
        lappend emitters [list [expr {$left + $e1}] [expr {$y + $e1}] [expr {$left + $e2}] [expr {$y + $e2}]]
    }
    set right [expr {$x + ($units - 1) * $pitch + $side}]
    set strips {}
    foreach ring {base collector} {
        lassign [dict get $kit pnp_$ring] first centre
        set cy [expr {$y + $centre}]
        set xs {}
        for {set k 0} {$k < $units} {incr k} {
            set left [expr {$x + $k * $pitch}]
            for {set cx [expr {$left + $first}]} {$cx < $left + $side - $first + 1e-9} {set cx [expr {$cx + [dict get $kit pnp_contact_pitch]}]} {
                via mcon $cx $cy
                lappend xs $cx
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        rect metal1 $x1 [expr {$cy - 0.145}] $x2 [expr {$cy + 0.145}]
        dict set strips $ring [list $x1 $cy $x2]
    }
    dict create x $x y $y width [expr {$right - $x}] height $side emitters $emitters strips $strips
}

# source and drain straps of a stacked device whose diffusion spans d1..d2: as tall as strap_max, or as
# half the diffusion leaves with 0.5 um between them, and no lower than strap
proc ::belstack::layout::straps {d1 d2 w o} {
    set least [dict get $o strap]
    if {$d2 - $d1 < 2 * (0.15 + $least) + 0.2 - 1e-9} {
        error "layout: fingers of $w um leave no room for both a source and a drain strap of $least um"
    }
    set grid $::belstack::layout::grid
    set strap [expr {max($least, min([dict get $o strap_max], $grid * floor(($d2 - $d1 - 0.8) / 2.0 / $grid + 1e-6)))}]
    list [list [expr {$d1 + 0.15}] [expr {$d1 + 0.15 + $strap}]] [list [expr {$d2 - 0.15 - $strap}] [expr {$d2 - 0.15}]]
}

# a strap of metal2 over the stripes of a device, with via1 on every other stripe from FIRST
proc ::belstack::layout::strap {device first y1 y2} {
    set stripes [dict get $device stripes]
    rect metal2 [expr {[lindex $stripes 0 0] - 0.065}] $y1 [expr {[lindex $stripes end 1] + 0.065}] $y2
    for {set k $first} {$k < [llength $stripes]} {incr k 2} {
        lassign [lindex $stripes $k] left right
        set centre [expr {($left + $right) / 2.0}]
        rect metal1 [expr {$centre - 0.13}] $y1 [expr {$centre + 0.13}] $y2
        rect via1 [expr {$centre - 0.13}] [expr {$y1 + 0.1}] [expr {$centre + 0.13}] [expr {$y2 - 0.1}]
    }
}

# settled sizes of the core from a sizing
proc ::belstack::layout::parts {sizing} {
    set depth [dict get $sizing depth]
    set device [dict get $sizing device]
    set caps [dict get $sizing gate_caps]
    set clamp [dict get $sizing clamp]
    set parts [dict create depth $depth stack [dict create w [dict get $device wf] l [dict get $device l] fingers [dict get $device fingers]]]
    set gates {}
    for {set i 2} {$i <= $depth} {incr i} {
        lappend gates [dict create w [lindex [dict get $caps wf] $i-2] l [dict get $caps l] fingers [lindex [dict get $caps fingers] $i-2]]
    }
    dict set parts gates $gates
    dict set parts clamp [dict create w [dict get $clamp w] l [dict get $clamp l]]
    foreach key {settle balance diode} {
        if {[dict exists $sizing $key]} { dict set parts $key [dict get $sizing $key] }
    }
    return $parts
}

# the isolated p-well of each stacked device, from the bottom one up: x1 x2 y1 y2 and the
# devices' places inside it
proc ::belstack::layout::wells {parts {options {}}} {
    variable defaults
    set o [dict merge $defaults $options]
    set depth [dict get $parts depth]
    set stack [dict get $parts stack]
    set clamp [dict get $parts clamp]
    set inner [expr {[dict get $o ring_gap] + [dict get $o ring] + [dict get $o margin]}]
    set left [expr {[dict get $o edge] + [dict get $o ring] + [dict get $o substrate_gap] + [dict get $o well_out] + [dict get $o well_in]}]
    set bottom $left

    set main [shape 0 0 [dict get $stack w] [dict get $stack l] [dict get $stack fingers]]
    set wells {}
    set y $bottom
    for {set i 1} {$i <= $depth} {incr i} {
        set x [expr {$left + $inner}]
        set places [dict create bar $x stack [expr {$x + [dict get $o bar] + 0.3}]]
        set right [expr {[dict get $places stack] + [dict get $main width]}]
        set height [dict get $main height]
        if {$i > 1} {
            set gate [lindex [dict get $parts gates] $i-2]
            set cm [shape 0 0 [dict get $gate w] [dict get $gate l] [dict get $gate fingers] 0]
            set k [turned 0 0 [dict get $clamp w] [dict get $clamp l]]
            dict set places gate [expr {$right + [dict get $o gap]}]
            set right [expr {[dict get $places gate] + [dict get $cm width]}]
            dict set places clamp [expr {$right + [dict get $o gap]}]
            set right [expr {[dict get $places clamp] + [dict get $k width] + 0.5 + 0.36}]
            set height [expr {max($height, [dict get $cm height], [dict get $k height])}]
        }
        set x2 [up [expr {$right + $inner}]]
        set y2 [up [expr {$y + 2 * $inner + $height}]]
        dict set places top [expr {$y2 - $inner}]
        lappend wells [dict create x1 $left y1 $y x2 $x2 y2 $y2 places $places \
            area [expr {($x2 - $left) * ($y2 - $y)}] perim [expr {2 * ($x2 - $left + $y2 - $y)}]]
        set y [expr {$y2 + [dict get $o strip]}]
    }
    return $wells
}

# stack_core: the stacked devices in their p-wells inside one deep n-well, with the clamps, gate
# capacitors, settling resistors, balance capacitors and the supply diode
proc ::belstack::layout::core {sizing {options {}}} {
    variable defaults
    variable kit
    variable drawing {}
    variable pins {}
    set o [dict merge $defaults $options]
    set parts [parts $sizing]
    set depth [dict get $parts depth]
    set stack [dict get $parts stack]
    set clamp [dict get $parts clamp]
    set wells [wells $parts $options]
    set ring [dict get $o ring]

    # deep n-well and its n-well ring, opened over each p-well
    set x0 [expr {[dict get $o edge] + $ring + [dict get $o substrate_gap] + [dict get $o well_out]}]
    set y0 $x0
    set x1 [expr {[tcl::mathfunc::max {*}[lmap well $wells {dict get $well x2}]] + [dict get $o well_in]}]
    set top_well [lindex $wells end]
    set y1 [up [expr {[dict get $top_well y2] + [dict get $o well_in]}]]
    set out [dict get $o well_out]
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - $out}] [expr {$y0 - $out}] [expr {$x1 + $out}] [expr {$y1 + $out}]
    foreach well $wells {
        emit cut nwell [number [dict get $well x1]] [number [dict get $well y1]] [number [dict get $well x2]] [number [dict get $well y2]]
    }
    set tap [expr {([dict get $o well_in] - $out - $ring) / 2.0}]
    tapring n [expr {$x0 + $tap}] [expr {$y0 + $tap}] [expr {$x1 - $tap}] [expr {$y1 - $tap}] $ring

    # stacked devices, bottom up
    set exits {}
    set below {}
    for {set i 1} {$i <= $depth} {incr i} {
        set well [lindex $wells $i-1]
        set places [dict get $well places]
        set gap [dict get $o ring_gap]
        set rx1 [expr {[dict get $well x1] + $gap}]
        set ry1 [expr {[dict get $well y1] + $gap}]
        set rx2 [expr {[dict get $well x2] - $gap}]
        set ry2 [expr {[dict get $well y2] - $gap}]
        tapring p $rx1 $ry1 $rx2 $ry2 $ring
        set top [dict get $places top]
        set m_height [dict get [shape 0 0 [dict get $stack w] [dict get $stack l] [dict get $stack fingers]] height]
        set m [mos xm$i [dict get $places stack] [expr {$top - $m_height}] [dict get $stack w] [dict get $stack l] [dict get $stack fingers]]

        # gate: bar on the left joining the top and bottom pad rows
        set bar [dict get $places bar]
        set bar_right [expr {$bar + [dict get $o bar]}]
        lassign [dict get $m top_row] t1 t2
        lassign [dict get $m bottom_row] b1 b2
        rect metal1 $bar $b1 $bar_right $t2
        set last_bottom [lindex [dict get $m bottom_pads] end 1]
        rect metal1 $bar $b1 $last_bottom $b2
        set strap_right [lindex [dict get $m top_pads] end 1]

        # source and drain straps
        lassign [dict get $m diffusion] d1 d2
        lassign [straps $d1 $d2 [dict get $stack w] $o] source_y drain_y
        strap $m 1 {*}$source_y
        strap $m 0 {*}$drain_y
        set sx1 [lindex [dict get $m stripes] 0 0]
        set sx2 [lindex [dict get $m stripes] end 1]
        set px1 [expr {$sx1 - 0.065}]
        set px2 [expr {$sx2 + 0.065}]

        # source: a metal2 plate as wide as the straps, down to the drain strap of the device below, or
        # for the bottom device down to the substrate ring, where vss is pinned; a row of via1 ties the
        # body ring to it, and the substrate ring too
        set ring_mid [expr {$ry1 + $ring / 2.0}]
        set row [expr {$px2 - $px1 - 0.4}]
        if {[llength $below]} {
            set from [lindex $below 1]
        } else {
            set from [dict get $o edge]
            set ground_mid [expr {[dict get $o edge] + $ring / 2.0}]
            via via1 [expr {($px1 + $px2) / 2.0}] $ground_mid $row 0.3
            pin vss metal2 $px1 [dict get $o edge] $px2 [expr {[dict get $o edge] + $ring}]
        }
        rect metal2 $px1 $from $px2 [lindex $source_y 1]
        via via1 [expr {($px1 + $px2) / 2.0}] $ring_mid $row 0.3

        # gate capacitor and clamp beside the stacked device
        if {$i > 1} {
            set gate [lindex [dict get $parts gates] $i-2]
            set cm_height [dict get [shape 0 0 [dict get $gate w] [dict get $gate l] [dict get $gate fingers] 0] height]
            set cm [mos xcm$i [dict get $places gate] [expr {$top - $cm_height}] [dict get $gate w] [dict get $gate l] [dict get $gate fingers] 0]
            set k_height [dict get [turned 0 0 [dict get $clamp w] [dict get $clamp l]] height]
            set k [clamp xk$i [dict get $places clamp] [expr {$top - $k_height}] [dict get $clamp w] [dict get $clamp l]]
            set ring_top [expr {$ry1 + $ring}]
            foreach stripe [dict get $cm stripes] {
                rect metal1 [lindex $stripe 0] $ring_top [lindex $stripe 1] [expr {[lindex [dict get $cm diffusion] 0] + 0.1}]
            }
            # clamp: lower stripe to the body ring, upper stripe and gate column to the gate strap
            lassign [dict get $k bottom] kx1 ky1 kx2 ky2
            rect metal1 $kx1 $ring_top $kx2 $ky2
            lassign [dict get $k pad] kx1 ky1 kx2 ky2
            rect metal1 $kx1 $ky1 $kx2 $t2
            set via_x [expr {[dict get $k x] + [dict get $k width] + 0.5 + 0.18}]
            set strap_right [expr {$via_x + 0.18}]
            via via1 $via_x [expr {($t1 + $t2) / 2.0}]
            lappend exits [list g$i [expr {($t1 + $t2) / 2.0}] $via_x 0]
        }
        rect metal1 $bar $t1 $strap_right $t2

        # gate out to the left edge
        # on the bar's left half, so that the plates keep the 0.28 um that metal2 over 3 um wide needs
        set gate_y [expr {($t1 + $t2) / 2.0 - 1.5}]
        via via1 [expr {$bar + 0.18}] $gate_y
        rect metal2 [dict get $o edge] [expr {$gate_y - 0.25}] [expr {$bar + 0.18}] [expr {$gate_y + 0.25}]
        pin g$i metal2 [dict get $o edge] [expr {$gate_y - 0.25}] [expr {[dict get $o edge] + 0.5}] [expr {$gate_y + 0.25}]

        # body ring out to the right, as the source node
        set body_y [expr {$ry1 + $ring + 0.6 + [dict get $o exit] / 2.0}]
        via via1 [expr {$rx2 - $ring / 2.0}] $body_y 0 [dict get $o exit]
        set source [expr {$i == 1 ? "vss" : "d[expr {$i - 1}]"}]
        lappend exits [list $source $body_y [expr {$rx2 - $ring / 2.0}] [dict get $o exit]]
        set below [list [lindex $drain_y 0] [lindex $drain_y 1] $px1 $px2]
    }

    # supply diode: pnp units above the deep n-well, their base wells the dnwell.3 spacing away from it;
    # the top drain rises as a metal2 plate to a bus under them and on to each emitter
    set units [dict get $parts diode units]
    set bus_y [expr {$y1 + $out + 1.1}]
    set pnp_y [up [expr {$y1 + [dict get $o pnp_space] - [dict get $kit pnp_base_in]}]]
    lassign $below drain_low drain_high px1 px2
    set pnp_x [snap $px1]
    set q [pnp xds $pnp_x $pnp_y $units]
    rect metal2 $px1 $drain_low $px2 [expr {$bus_y + 0.3}]
    set tops [list $px1 $px2]

    # out: a metal3 plate as wide as the drain strap from it up over the pnp row, where out is pinned,
    # joined to the strap and the metal2 plate by one array of via2
    set pin_y [expr {$pnp_y + [dict get $q height] + [dict get $o pin_over]}]
    via via2 [expr {($px1 + $px2) / 2.0}] [expr {($drain_low + $bus_y) / 2.0}] [expr {$px2 - $px1 - 0.4}] [expr {$bus_y - $drain_low - 0.2}]
    rect metal3 $px1 $drain_low $px2 $pin_y
    pin out metal3 $px1 [expr {$pin_y - 0.5}] $px2 $pin_y
    set out_xs {}
    foreach emitter [dict get $q emitters] {
        lassign $emitter ex1 ey1 ex2 ey2
        for {set y [expr {$ey1 + 0.4}]} {$y < $ey2 - 0.3} {set y [expr {$y + 0.6}]} {
            for {set x [expr {$ex1 + 0.4}]} {$x < $ex2 - 0.3} {set x [expr {$x + 0.6}]} {
                via via1 $x $y
            }
        }
        rect metal2 $ex1 $ey1 $ex2 $ey2
        set cx [expr {($ex1 + $ex2) / 2.0}]
        rect metal2 [expr {$cx - 0.4}] [expr {$bus_y - 0.3}] [expr {$cx + 0.4}] $ey1
        lappend out_xs $cx
    }
    set bus_x1 [expr {min([tcl::mathfunc::min {*}$tops], [tcl::mathfunc::min {*}$out_xs]) - 0.4}]
    set bus_x2 [expr {max([tcl::mathfunc::max {*}$tops], [tcl::mathfunc::max {*}$out_xs]) + 0.4}]
    rect metal2 $bus_x1 [expr {$bus_y - 0.3}] $bus_x2 [expr {$bus_y + 0.3}]

    # trunks beside the deep n-well: each inner node once, ground last
    set trunk_x [expr {$x1 + $out + [dict get $o channel]}]
    set nets {}
    for {set i 1} {$i < $depth} {incr i} { lappend nets d$i g[expr {$i + 1}] }
    lappend nets vss
    set trunks {}
    set index 0
    foreach net $nets {
        dict set trunks $net [expr {$trunk_x + $index * [dict get $o trunk_pitch] + [dict get $o trunk] / 2.0}]
        incr index
    }
    set taps {}
    foreach exit $exits {
        lassign $exit net y x along
        set tx [dict get $trunks $net]
        set half [expr {max(0.25, $along / 2.0 + 0.05)}]
        rect metal2 $x [expr {$y - $half}] [expr {$tx + 0.19}] [expr {$y + $half}]
        via via2 $tx $y 0 $along
        dict lappend taps $net [expr {$y - $half}] [expr {$y + $half}]
    }

    # settling resistors: one snake each, bottom end on the source node, top end on the gate
    set settle [dict get $parts settle]
    set level [dict get $o level]
    set pitch [dict get $o level_pitch]
    set floor [expr {[dict get $o edge] + $ring + 1.2 + ($depth - 1) * $pitch + $level}]
    set height [expr {$y1 - $floor}]
    set total [dict get $settle length]
    set segment [expr {$height - 2 * [dict get $::belstack::layout::kit resistor_end]}]
    set segments [expr {int(ceil($total / $segment - 1e-9))}]
    if {$segments % 2 == 0} { incr segments }
    set segment [snap [expr {$total / $segments}]]
    set x [expr {$trunk_x + [llength $nets] * [dict get $o trunk_pitch] + [dict get $o resistor_gap]}]
    for {set i 2} {$i <= $depth} {incr i} {
        set r [resistor xrs$i $x $floor [dict get $settle width] $segments $segment]
        set low_y [expr {$floor - 1.0 - ($i - 2) * $pitch - $level / 2.0}]
        set high_y [expr {[dict get $r y] + [dict get $r height] + 1.0 + ($i - 2) * $pitch + $level / 2.0}]
        foreach {end net y} [list first d[expr {$i - 1}] $low_y last g$i $high_y] {
            lassign [dict get $r $end] tx ty
            via mcon $tx $ty
            rect metal1 [expr {$tx - 0.175}] [expr {min($ty, $y) - 0.175}] [expr {$tx + 0.175}] [expr {max($ty, $y) + 0.175}]
            via via1 $tx $y
            set trunk [dict get $trunks $net]
            rect metal2 [expr {$trunk - 0.19}] [expr {$y - $level / 2.0}] [expr {$tx + 0.18}] [expr {$y + $level / 2.0}]
            via via2 $trunk $y
            dict lappend taps $net $y
        }
        set x [expr {$x + [dict get $r width] + [dict get $o resistor_gap]}]
        set resistor_top [expr {[dict get $r y] + [dict get $r height]}]
    }

    # balance capacitors, stacked at the right: top plate on the drain, bottom plate on ground
    set cap_x [expr {$x + [dict get $o cap_gap] - [dict get $o resistor_gap]}]
    set cap_y $y0
    set cap_right $cap_x
    set balance [dict get $parts balance]
    for {set i 1} {$i < $depth} {incr i} {
        set side [lindex $balance $i-1]
        set c [mim xcb$i $cap_x $cap_y $side]
        set plate_y [expr {$cap_y + [dict get $c height] / 2.0}]
        set trunk [dict get $trunks d$i]
        via via3 $trunk $plate_y
        rect metal4 [expr {$trunk - 0.21}] [expr {$plate_y - 0.3}] [expr {[dict get $c plate] + 0.6}] [expr {$plate_y + 0.3}]
        dict lappend taps d$i $plate_y
        set ground_y [expr {$cap_y + 0.4}]
        set trunk [dict get $trunks vss]
        rect metal3 [expr {$trunk - 0.3}] [expr {$ground_y - 0.25}] [expr {$cap_x + 0.5}] [expr {$ground_y + 0.25}]
        dict lappend taps vss $ground_y
        set cap_right [expr {max($cap_right, $cap_x + [dict get $c width])}]
        set cap_y [expr {$cap_y + [dict get $c height] + [dict get $o cap_gap]}]
    }

    # outline and substrate ring
    set edge [dict get $o edge]
    set width [up [expr {$cap_right + [dict get $o substrate_gap] + $ring + $edge}]]
    set pnp_top [expr {$pnp_y + [dict get $q height]}]
    set height [up [expr {max($pnp_top, $resistor_top + 1.0 + ($depth - 1) * $pitch) + [dict get $o substrate_gap] + $ring + $edge}]]
    tapring p $edge $edge [expr {$width - $edge}] [expr {$height - $edge}] $ring

    # pnp collectors up to the substrate ring, bases across to hv below
    lassign [dict get $q strips collector] cx1 cy cx2
    rect metal1 $cx1 $cy [expr {$cx1 + 0.6}] [expr {$height - $edge - $ring / 2.0}]
    lassign [dict get $q strips base] bx1 by bx2
    set ground [dict get $trunks vss]
    stack metal1 metal3 [expr {$ground - 0.9}] [expr {$edge + $ring / 2.0}]
    dict lappend taps vss [expr {$edge + $ring / 2.0}]

    # trunks
    dict for {net ys} $taps {
        set tx [dict get $trunks $net]
        set half [expr {[dict get $o trunk] / 2.0}]
        rect metal3 [expr {$tx - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$tx + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    rect metal3 [expr {$ground - 1.2}] [expr {$edge + $ring / 2.0 - 0.25}] [expr {$ground + 0.3}] [expr {$edge + $ring / 2.0 + 0.25}]

    # hv at the top edge, on a row of via1 down the deep n-well's ring
    set hv_x [expr {$x0 + $tap + $ring / 2.0}]
    set hv_y [expr {$y1 - $tap - $ring / 2.0}]
    set hv_row [expr {2 * [dict get $o exit]}]
    via via1 $hv_x [expr {$hv_y + $ring / 2.0 - $hv_row / 2.0 - 0.1}] 0 $hv_row
    rect metal2 [expr {$hv_x - 0.4}] [expr {$hv_y + $ring / 2.0 - $hv_row - 0.15}] [expr {$hv_x + 0.4}] [expr {$height - $edge}]
    via via1 [expr {$bx1 + 0.2}] $by
    rect metal2 [expr {$hv_x - 0.4}] [expr {$by - 0.25}] [expr {$bx1 + 0.4}] [expr {$by + 0.25}]
    pin hv metal2 [expr {$hv_x - 0.4}] [expr {$height - $edge - 0.5}] [expr {$hv_x + 0.4}] [expr {$height - $edge}]
    for {set i 1} {$i < $depth} {incr i} {
        set tx [dict get $trunks d$i]
        set ty [lindex [dict get $taps d$i] 0]
        pin d$i metal3 [expr {$tx - 0.3}] [expr {$ty - 0.25}] [expr {$tx + 0.3}] [expr {$ty + 0.25}]
    }

    set report {}
    set index 0
    foreach well $wells {
        incr index
        lappend report [dict create device xm$index body [expr {$index == 1 ? "vss" : "d[expr {$index - 1}]"}] \
            area [dict get $well area] perim [dict get $well perim]]
    }
    dict create drawing $drawing pins $pins wells $report width $width height $height
}

# the kit's resistances in ohms from the first extract style of Magic's technology file (milliohms there)
proc ::belstack::layout::resistances {techfile} {
    variable values
    if {[catch {open $techfile} f]} { error "layout: the technology file $techfile cannot be read" }
    set text [read $f]
    close $f
    set inside 0
    set styles 0
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "extract"} { set inside 1; continue }
        if {!$inside} continue
        if {$line eq "end"} break
        if {[string match "style *" $line]} {
            if {[incr styles] > 1} break
            continue
        }
        foreach {name key} $values {
            lassign $key kind types
            if {[lindex $line 0] ne $kind || [dict exists $found $name]} continue
            set listed [lindex $line 1]
            if {$kind eq "contact" ? $types ni [split $listed ,] : $listed ne $types} continue
            set value [lindex $line 2]
            if {![string is double -strict $value] || $value <= 0} { error "layout: $techfile gives $name as '$line', not a positive value" }
            dict set found $name [expr {$value / 1000.0}]
        }
    }
    foreach {name key} $values {
        if {![dict exists $found $name]} { error "layout: $techfile gives no $key in its first extract style" }
    }
    return $found
}

# cuts in a contact area LENGTH long
proc ::belstack::layout::cuts {kind length} {
    variable cuts
    lassign [dict get $cuts $kind] cut pitch border
    expr {max(1, int(floor(($length - 2 * $border - $cut) / $pitch + 1e-6)) + 1)}
}

# the contacts of a stacked device's stripe and its share: licon and mcon columns of the generator,
# and the sum of squares of the fingers that each stripe of a terminal serves over the square of their
# sum, since one stripe at an end serves one finger and each stripe between fingers two
proc ::belstack::layout::stripe {w fingers ohms} {
    variable kit
    set licons [expr {int(floor(($w - 2 * [dict get $kit licon_end]) / [dict get $kit licon_pitch] + 1e-6)) + 1}]
    set mcons [expr {int(floor(($w - 2 * [dict get $kit mcon_end]) / [dict get $kit mcon_pitch] + 1e-6)) + 1}]
    # an odd count gives each terminal one end stripe and (fingers - 1) / 2 shared ones, 2 fingers - 1
    # in all; an even count gives one terminal both ends and the other none, 2 fingers - 1 on average
    set squares [expr {2 * $fingers - 1}]
    dict create licons $licons mcons $mcons share [expr {double($squares) / ($fingers * $fingers)}] \
        contact [expr {[dict get $ohms licon] / $licons + [dict get $ohms mcon] / $mcons}]
}

# resistance of each path of the discharge current, from out through the stack to vss, in ohms: the
# devices' own contacts (licon and mcon of their stripes) apart from the metal and vias drawn here
proc ::belstack::layout::paths {parts ohms {options {}}} {
    variable defaults
    variable kit
    set o [dict merge $defaults $options]
    set depth [dict get $parts depth]
    set stack [dict get $parts stack]
    set w [dict get $stack w]
    set fingers [dict get $stack fingers]
    set wells [wells $parts $options]
    set main [shape 0 0 $w [dict get $stack l] $fingers]
    set height [dict get $main height]
    lassign [dict get $main diffusion] low high
    set stripe [stripe $w $fingers $ohms]
    set plate [expr {[dict get $main width] - 2 * [dict get $kit stripe_in] + 0.13}]

    # one terminal: contacts, and metal1 stripes with their via1 onto the strap; the current along a
    # stripe's free length gathers from the whole of it, so a third of that length counts, weighted by
    # its share of the current
    set terminal [expr {[dict get $stripe contact] * [dict get $stripe share]}]
    set straps {}
    foreach well $wells {
        set y [expr {[dict get $well places top] - $height}]
        lassign [straps [expr {$y + $low}] [expr {$y + $high}] $w $o] source drain
        lappend straps [list $source $drain]
    }
    lassign [lindex $straps 0] source drain
    set strap [expr {[lindex $source 1] - [lindex $source 0]}]
    set free [expr {$w - $strap - 0.15}]
    set along [expr {[dict get $ohms metal1] * $free / 3.0 / [dict get $kit stripe] * ($free / $w) ** 2}]
    set via [expr {[dict get $ohms via1] / [cuts via1 [expr {$strap - 0.2}]]}]
    set feed [expr {($along + $via) * [dict get $stripe share]}]

    set centre {apply {{span} {expr {([lindex $span 0] + [lindex $span 1]) / 2.0}}}}
    set paths {}
    # out: drain strap of the top device, metal2 plate to the via2 array, metal3 plate to the pin
    lassign [lindex $straps end] source drain
    set top_well [lindex $wells end]
    set y1 [up [expr {[dict get $top_well y2] + [dict get $o well_in]}]]
    set bus_y [expr {$y1 + [dict get $o well_out] + 1.1}]
    set array_y [expr {([lindex $drain 0] + $bus_y) / 2.0}]
    set pnp_y [up [expr {$y1 + [dict get $o pnp_space] - [dict get $kit pnp_base_in]}]]
    set pin_y [expr {$pnp_y + [dict get $kit pnp_side] + [dict get $o pin_over] - 0.25}]
    set vias [expr {[cuts via2 [expr {$plate - 0.4}]] * [cuts via2 [expr {$bus_y - [lindex $drain 0] - 0.2}]]}]
    set metal [expr {$feed + [dict get $ohms metal2] * abs($array_y - [{*}$centre $drain]) / $plate
        + [dict get $ohms via2] / $vias + [dict get $ohms metal3] * ($pin_y - $array_y) / $plate}]
    dict set paths out [dict create contacts $terminal metal $metal]
    # inner nodes: the source strap of the device above, the plate down to the drain strap below
    for {set i $depth} {$i > 1} {incr i -1} {
        set upper [lindex $straps $i-1 0]
        set lower [lindex $straps $i-2 1]
        set metal [expr {2 * $feed + [dict get $ohms metal2] * ([{*}$centre $upper] - [{*}$centre $lower]) / $plate}]
        dict set paths d[expr {$i - 1}] [dict create contacts [expr {2 * $terminal}] metal $metal]
    }
    # vss: the bottom device's source strap and the plate down to the pin on the substrate ring
    set lowest [lindex $straps 0 0]
    set pin [expr {[dict get $o edge] + [dict get $o ring] / 2.0}]
    dict set paths vss [dict create contacts $terminal metal [expr {$feed + [dict get $ohms metal2] * ([{*}$centre $lowest] - $pin) / $plate}]]
    return $paths
}

# Magic Tcl of drawings, one cell after another; the last one is written out
proc ::belstack::layout::script {cells} {
    set top [lindex $cells end-1]
    set lines [list "# $top: written by belstack layout (belstack/layout.tcl) from the sizing; do not edit"]
    lappend lines "namespace eval draw {}"
    lappend lines {proc draw::rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }}
    lappend lines {proc draw::cut {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; erase $layer }}
    lappend lines {proc draw::device {name generator x y parameters {turn ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$parameters
    # rotate keeps the lower left corner on the box
    if {$turn ne ""} { select cell $name; rotate 90; select clear }
}}
    lappend lines {proc draw::pin {net layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $net c $layer; port make }}
    lappend lines {proc draw::name {net layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $net c $layer }}
    lappend lines {proc draw::use {cell x y} { box ${x}um ${y}um ${x}um ${y}um; getcell $cell child 0 0 parent ${x}um ${y}um }}
    lappend lines "drc off" "snap internal"
    foreach {cell drawing} $cells {
        lappend lines "load $cell -force"
        foreach item $drawing {
            lappend lines "draw::$item"
        }
    }
    lappend lines "select top cell" "gds write $top.gds" "quit -noprompt"
    return [join $lines \n]\n
}

proc ::belstack::layout::write {sizing folder} {
    file mkdir $folder
    set core [core $sizing]
    set path [file join $folder stack_core.tcl]
    set f [open $path.new w]
    puts -nonewline $f [script [list stack_core [dict get $core drawing]]]
    close $f
    file rename -force $path.new $path
    set block [block $sizing $core]
    set whole [file join $folder [dict get $sizing block].tcl]
    set f [open $whole.new w]
    puts -nonewline $f [script [list stack_core [dict get $core drawing] [dict get $sizing block] [dict get $block drawing]]]
    close $f
    file rename -force $whole.new $whole
    set wells [file join $folder stack_core_wells.tsv]
    set f [open $wells.new w]
    puts $f "# isolated p-wells of stack_core: written by belstack layout (belstack/layout.tcl) from the drawing; um2 and um"
    puts $f [join {device body area_um2 perim_um} \t]
    foreach well [dict get $core wells] {
        puts $f [join [list [dict get $well device] [dict get $well body] [measure_text [dict get $well area]] [measure_text [dict get $well perim]]] \t]
    }
    close $f
    file rename -force $wells.new $wells
    set paths [file join $folder stack_core_paths.tsv]
    set f [open $paths.new w]
    puts $f "# discharge path of stack_core from out through the stack to vss: written by belstack layout (belstack/layout.tcl) from"
    puts $f "# the drawing and the kit's extraction values in Magic's technology file; ohms, the devices' licon and mcon cuts apart"
    puts $f "# from the metal and vias drawn here (stripes' metal1 and via1, plates, via2 and metal3)"
    puts $f [join {path contacts_ohm metal_ohm} \t]
    set sums {0.0 0.0}
    dict for {name parts} [paths [parts $sizing] [resistances [::belstack::kit::techfile [dict get $sizing kit]]]] {
        puts $f [join [list $name [format %.4f [dict get $parts contacts]] [format %.4f [dict get $parts metal]]] \t]
        set sums [list [expr {[lindex $sums 0] + [dict get $parts contacts]}] [expr {[lindex $sums 1] + [dict get $parts metal]}]]
    }
    puts $f [join [list total [format %.4f [lindex $sums 0]] [format %.4f [lindex $sums 1]]] \t]
    close $f
    file rename -force $paths.new $paths
    list $path $wells [dict get $core wells] $whole
}

# Magic in batch on SCRIPT in FOLDER, its output in LOG there
proc ::belstack::layout::magic {folder script log} {
    if {![info exists ::env(PDK_ROOT)]} { error "layout: PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "layout: no Magic start-up file at $rc" }
    catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > "$4" 2>&1} \
        sh $folder $rc $script $log} message
    return $message
}

# Magic runs the script in its own folder, where the generators leave nothing behind
proc ::belstack::layout::gds {script} {
    set folder [file dirname $script]
    set name [file rootname [file tail $script]]
    set gds [file join $folder $name.gds]
    file delete -force $gds
    set message [magic $folder [file tail $script] $name.magic.log]
    if {![file exists $gds]} {
        error "layout: Magic did not write $gds (see [file join $folder $name.magic.log]): $message"
    }
    return $gds
}

# Magic extracts the GDS as signoff reads it, in a folder of its own
proc ::belstack::layout::extract {gds cell} {
    set folder [file join [file dirname $gds] extract]
    file delete -force $folder
    file mkdir $folder
    set f [open [file join $folder extract.tcl] w]
    puts $f "gds read [file join .. [file tail $gds]]"
    puts $f "load $cell"
    puts $f "extract all"
    puts $f "quit -noprompt"
    close $f
    set message [magic $folder extract.tcl extract.out]
    set ext [file join $folder $cell.ext]
    if {![file exists $ext]} {
        error "layout: Magic did not extract $gds (see [file join $folder extract.out]): $message"
    }
    return $ext
}

# area and perimeter of the p-well under each net, from the first resistance class of Magic's
# extraction, which the kit's extract style gives to the p-well
proc ::belstack::layout::measure {ext nets} {
    if {![file exists $ext]} { error "measure: no extraction $ext" }
    set f [open $ext]
    set lines [split [read $f] \n]
    close $f
    set unit ""
    set found {}
    foreach line $lines {
        if {[regexp {^scale (\S+) (\S+) (\S+)$} $line - - - lscale]} {
            if {![string is double -strict $lscale] || $lscale <= 0} { error "measure: $ext: garbled scale line '$line'" }
            set unit [expr {$lscale * 1e-8}]
        } elseif {[regexp {^(node|substrate) "([^"]*)" (.*)$} $line - - name rest]} {
            if {$name ni $nets} continue
            if {$unit eq ""} { error "measure: $ext: a node comes before the scale line" }
            set fields [split $rest]
            lassign [lrange $fields 5 6] area perim
            if {[llength $fields] < 7 || ![string is double -strict $area] || ![string is double -strict $perim]} {
                error "measure: $ext: garbled node line '$line'"
            }
            if {[dict exists $found $name]} { error "measure: $ext: $name is in two nodes" }
            dict set found $name [dict create area [expr {$area * $unit * $unit}] perim [expr {$perim * $unit}]]
        }
    }
    if {$unit eq ""} { error "measure: $ext: no scale line" }
    foreach net $nets {
        if {![dict exists $found $net]} { error "measure: $ext: no node $net" }
        if {[dict get $found $net area] <= 0} { error "measure: $ext: no p-well under $net" }
    }
    return $found
}

# the report against the measurement, within a grid square and a grid step
proc ::belstack::layout::compare {wells measured} {
    variable grid
    set misses {}
    foreach well $wells {
        set net [dict get $well body]
        foreach {key tolerance} [list area [expr {$grid * $grid * 4}] perim [expr {$grid * 2}]] {
            set drawn [dict get $well $key]
            set seen [dict get $measured $net $key]
            if {abs($drawn - $seen) > $tolerance} {
                lappend misses "[dict get $well device] ($net): $key [format %.4f $drawn] reported, [format %.4f $seen] in Magic"
            }
        }
    }
    return $misses
}

# Magic's p-wells of a core's GDS against the drawn ones
proc ::belstack::layout::check {gds wells} {
    if {![file exists $gds]} { error "layout: no $gds to check" }
    set measured [measure [extract $gds stack_core] [lmap well $wells {dict get $well body}]]
    list $measured [compare $wells $measured]
}
