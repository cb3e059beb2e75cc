namespace eval ::belstack::size {
    # design margins
    variable margins {
        stress 0.25
        fall 0.5
        held 0.5
        leakage 0.75
        spread 0.1
        discharge 0.5
    }
    # row behind each budget
    variable sources {
        stress stress_off
        fall fall_time
        held hold_level
        leakage leakage
        spread vds_spread
        discharge discharge_level
        armed armed_level
    }
    # armed margin, and its share of the row's distance below hv
    variable armed_margin 0.015
    variable armed_share 0.3
    variable depth_max 8
    # G1 droop budget
    variable droop 0.1
    variable width_max 1000.0
    variable grid 0.005
    variable resistor_width 0.35
    # turn-on kick and tap recovery
    variable kick_share 0.8
    variable recovery 3.0
    variable settle_segments 8
    # longest settling resistors, as a share of settle_segments, that the on state may ask for
    variable settle_most 4.0
    variable diode_drop 0.7
    # the kit's diodes carry a series resistance scaled for areas in m2 (about 40 pOhm in ngspice), which
    # loses out's operating point once extracted without rs_int=0, so the supply diode is a pnp's emitter junction
    variable supply_device pnp_05v5_W3p40L3p40
    variable taper 4.0
    variable edge_share 0.2
    variable clock 100e-9
    variable long_fire 50e-6
    variable rc_room 1.25
    variable rc_spread 1.0
    # fire bench length
    variable recovery_room 3.0
    variable recovery_falls 20
    # divider share of leakage
    variable divider_share 0.9
    # re-arm time margin
    variable rearm_margin 1.15
    variable cache {}
    # correction passes and step
    variable passes 4
    variable step 1.3
    variable fall_room 1.05
    variable clamp_samples 40
    variable on_sweeps 200
    variable clamp_seed 1
    # the wiring capacitance that the capacitance-only extraction of stack_core gave, per um of stack
    # width (written by belstack wiring; see the README)
    # the kit's extraction values by technology file, read once
    variable ohms {}
    variable wiring [file join [file dirname [file dirname [file normalize [info script]]]] doc stack_core_wiring.tsv]
}

proc ::belstack::size::refuse {block conflicts} {
    return -code error -errorcode {BELSTACK SIZE} "size $block: the budgets conflict: [join $conflicts {; }]"
}

# worst corner pick
proc ::belstack::size::worst {sense values} {
    if {$sense ni {max min}} { error "worst: sense must be max or min, not $sense" }
    if {[dict size $values] == 0} { error "worst: no values" }
    set best ""
    dict for {corner value} $values {
        if {![::belstack::units::number $value]} { error "worst: $corner has no finite number ($value)" }
        # a tie goes to the first name in sort order, so that the order of the corners never matters
        if {$best eq "" || ($sense eq "max" ? $value > $best : $value < $best)
                || ($value == $best && [string compare $corner $at] < 0)} {
            set best $value
            set at $corner
        }
    }
    list $best $at
}

# round up to the grid
proc ::belstack::size::up {value step} {
    clean [expr {$step * ceil($value / $step - 1e-9)}]
}

proc ::belstack::size::clean {value} {
    expr {double([format %.6f $value])}
}

# device tables by corner
proc ::belstack::size::tables {spec folder} {
    set loaded {}
    foreach corner [dict get $spec corners] {
        foreach device {nfet_01v8 pfet_01v8} {
            set path [file join $folder [::belstack::tables::name $device $corner].tsv]
            dict set loaded [dict get $corner name] $device [::belstack::table::load $path]
        }
    }
    return $loaded
}

# cached kit passives
proc ::belstack::size::passive {what args} {
    variable cache
    set key [list $what {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [::belstack::passives::$what {*}$args]
    }
    dict get $cache $key
}

proc ::belstack::size::corner {spec name} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "size: no corner $name"
}

proc ::belstack::size::typical {spec} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner process] eq "tt"} { return $corner }
    }
    error "size: the spec has no typical corner"
}

# correction or neutral value
proc ::belstack::size::adjusted {adjust key neutral} {
    if {[dict exists $adjust $key]} { return [dict get $adjust $key] }
    return $neutral
}

# sizing dict file
proc ::belstack::size::write {sizing folder} {
    set tidied {}
    dict for {key value} $sizing {
        if {$key eq "confirm"} {
            # sentences and paths kept as written
            dict set tidied confirm [dict map {part entry} $value {expr {$part in {stuck runs} ? $entry : [tidy $entry]}}]
        } else {
            dict set tidied $key [tidy $value]
        }
    }
    ::belstack::dictfile $folder [dict get $sizing block] "written by belstack size (belstack/size.tcl) from the spec and the device tables" $tidied
}

# numbers to twelve significant digits, so that no floating-point noise is written; a number keeps its
# decimal point, and integers and words are left alone
proc ::belstack::size::tidy {value} {
    if {[string is double -strict $value]} {
        if {[string is integer -strict $value]} { return $value }
        set text [format %.12g $value]
        if {![regexp {[.eEn]} $text]} { append text .0 }
        return $text
    }
    set count [llength $value]
    if {$count == 0} { return $value }
    if {$count == 1} {
        set inner [lindex $value 0]
        if {$inner eq $value} { return $value }
        return [list [tidy $inner]]
    }
    lmap item $value {tidy $item}
}

proc ::belstack::size::read {path} {
    if {[catch {open $path} f]} { error "sizing $path: cannot be read" }
    set text {}
    foreach line [split [::read $f] \n] {
        if {[string index $line 0] ne "#"} { append text $line \n }
    }
    close $f
    if {[catch {dict size $text}]} { error "sizing $path: not a dict" }
    foreach key {block depth device divider settle rc clamp turn_on gate_caps balance wells diode driver rearm timing rating} {
        if {![dict exists $text $key]} { error "sizing $path: no $key" }
    }
    return $text
}
