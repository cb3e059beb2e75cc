namespace eval ::belstack::study {
    variable figures {held_v stress_rearm_v armed_v rearm_us}
    variable spread_figures {stress_v stress_rearm_v stress_fall_v stress_rise_v spread_v spread_armed_v held_v armed_v von_v}
    # Rc factors on both bounds
    variable below {0.0625 0.25 0.5 0.75 1.0}
    variable above {1.0 1.5 2.0 4.0}
}

# Rc redrawn for a resistance
proc ::belstack::study::rc {sizing spec ohms} {
    set kit [dict get $sizing kit]
    set typical [::belstack::size::typical $spec]
    set length [::belstack::size::length $kit $typical $ohms]
    dict set sizing rc length $length
    dict set sizing rc ohms [::belstack::passives::resistor $kit $typical [dict get $sizing rc width] $length]
    return $sizing
}

# hold bench over Rc
proc ::belstack::study::sweep {sizing spec folder} {
    variable figures
    variable below
    variable above
    set values {}
    foreach factor $below { lappend values [expr {$factor * [dict get $sizing rc min]}] }
    lappend values [dict get $sizing rc ohms]
    foreach factor $above { lappend values [expr {$factor * [dict get $sizing rc max]}] }
    set rows {}
    set index 0
    foreach ohms [lsort -real -unique $values] {
        incr index
        set swept [rc $sizing $spec $ohms]
        set runs [::belstack::confirm::run $swept [dict get $spec corners] [file join $folder rc$index] hold]
        dict for {corner run} $runs {
            set row [list [dict get $swept rc ohms] $corner]
            foreach figure $figures {
                if {$figure eq "rearm_us" && ![dict exists $run rearm_us]} {
                    if {![dict exists $run errors rearm_us]} { error "study: no rearm_us at $corner" }
                    lappend row unsettled
                } else {
                    lappend row [dict get $run $figure]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Rc bounds from the runs
proc ::belstack::study::bounds {rows stress held} {
    set worst {}
    if {![llength $rows]} { error "study: no rows" }
    foreach row $rows {
        lassign $row ohms corner held_v stress_v
        foreach value [list $ohms $held_v $stress_v] {
            if {![string is double -strict $value]} { error "study: '$row' is not a row of numbers" }
        }
        if {![dict exists $worst $ohms]} { dict set worst $ohms [list $held_v $stress_v] }
        lassign [dict get $worst $ohms] least most
        dict set worst $ohms [list [expr {min($least, $held_v)}] [expr {max($most, $stress_v)}]]
    }
    set low ""
    set high ""
    foreach ohms [lsort -real [dict keys $worst]] {
        lassign [dict get $worst $ohms] least most
        if {$low eq "" && $most <= $stress} { set low $ohms }
        if {$least >= $held} { set high $ohms }
    }
    list $low $high
}

proc ::belstack::study::write {sizing rows path command} {
    variable figures
    set budget [dict get $sizing budgets]
    set held [expr {[dict get $sizing hv] - [dict get $budget held]}]
    lassign [bounds $rows [dict get $budget stress] $held] low high
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# Rc sweep of [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# hold bench at every corner on the schematic with the pw2dn junctions, every other size as sized;"
    set unsettled [llength [lsearch -all -exact [lmap row $rows {lindex $row end}] unsettled]]
    puts $f "# rearm_us is the time until out is within [format %g $::belstack::benches::band] V of its held level and every drain within\
[format %g [expr {100 * $::belstack::benches::drain_band}]] percent of hv of its own; unsettled marks the $unsettled rows still off at the end of\
the bench's re-arm window, [format %g $::belstack::benches::window] times the sized [format %.4g [expr {[dict get $sizing rearm simulated] * 1e6}]] us"
    puts $f [format "# bounds of the equations: %.4g to %.4g MOhm, sized %.4g MOhm" \
        [expr {[dict get $sizing rc min] / 1e6}] [expr {[dict get $sizing rc max] / 1e6}] [expr {[dict get $sizing rc ohms] / 1e6}]]
    foreach {what value limit} [list "re-arm stress within [dict get $budget stress] V at every corner from" $low "least swept" \
            "held level at or above [format %.4g $held] V at every corner up to" $high "greatest swept"] {
        puts $f [expr {$value eq "" ? "# $what no swept Rc" : [format "# %s %.4g MOhm (%s)" $what [expr {$value / 1e6}] $limit]}]
    }
    puts $f [join [list rc_mohm corner {*}$figures] \t]
    foreach row $rows {
        set fields [list [format %.4g [expr {[lindex $row 0] / 1e6}]] [lindex $row 1]]
        foreach value [lrange $row 2 end] { lappend fields [expr {$value eq "unsettled" ? $value : [format %.5g $value]}] }
        puts $f [join $fields \t]
    }
    close $f
    file rename -force $path.new $path
    return $path
}

# hold bench Monte Carlo
proc ::belstack::study::montecarlo {sizing corner samples folder} {
    variable spread_figures
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} { lappend seeds $seed }
    set runs [::belstack::confirm::samples $sizing hold $corner $seeds $folder]
    set rows {}
    dict for {seed figures} $runs {
        set row [list $seed]
        foreach figure $spread_figures { lappend row [dict get $figures $figure] }
        lappend rows $row
    }
    return $rows
}

proc ::belstack::study::write_montecarlo {sizing corner rows path command} {
    variable spread_figures
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# hold bench of [dict get $sizing block] at [dict get $corner name] with the kit's mismatch, one run a seed:\
written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# the last rows give the mean, the sample sigma and the mean plus and less three sigma of each figure"
    puts $f [join [list seed {*}$spread_figures] \t]
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                close $f
                file delete $path.new
                error "study: sample [lindex $row 0] has '$value', not a number"
            }
        }
        puts $f [join [list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.5g $value}]] \t]
    }
    set summary {mean {} sigma {} mean_plus_3sigma {} mean_less_3sigma {}}
    for {set column 1} {$column <= [llength $spread_figures]} {incr column} {
        lassign [::belstack::clamp::statistics [lmap row $rows {lindex $row $column}]] mean sigma
        foreach {key value} [list mean $mean sigma $sigma mean_plus_3sigma [expr {$mean + 3 * $sigma}] mean_less_3sigma [expr {$mean - 3 * $sigma}]] {
            dict lappend summary $key [format %.5g $value]
        }
    }
    dict for {key values} $summary { puts $f [join [list $key {*}$values] \t] }
    close $f
    file rename -force $path.new $path
    return $path
}

# every attempt at the fire-edge stress keeps the sized stack width and corrections, and is sized
# again by the equations
namespace eval ::belstack::study {
    variable attempts {
        sized {} {} "the design as sized"
        reach {reach 0.85} {} "the top gate capacitor takes its kick 85 percent of the way to its limit, not 75"
        balance {} {balance 4.0} "balance capacitors four times the sized ones, a core change (R28)"
        gate_length {length 0.5} {} "gate capacitors at l = 0.5 um, whose higher threshold takes less of the kick"
        row {} {fall 2.0} "the drive chosen for the 500 ps row instead of the 250 ps budget"
    }
    variable fire_figures {stress_v device term fall_ps vds_v vgs_v over_ns}
}

# one attempt, sized again
proc ::belstack::study::attempt {spec tables sizing gate adjust} {
    set merged [dict merge [dict get $sizing adjust] [dict create fingers [dict get $sizing device fingers]] $adjust]
    if {[dict exists $adjust balance] && [dict exists $sizing adjust balance]} {
        dict set merged balance [expr {[dict get $sizing adjust balance] * [dict get $adjust balance]}]
    }
    # the gate settings are variables of the gate namespace, so each is set for this sizing and put back after it
    set saved {}
    dict for {name value} $gate {
        dict set saved $name [set ::belstack::gate::$name]
        set ::belstack::gate::$name $value
    }
    try {
        set result [::belstack::size::equations $spec $tables $merged]
    } finally {
        dict for {name value} $saved { set ::belstack::gate::$name $value }
    }
    dict set result rearm [dict get $sizing rearm]
    return $result
}

# attempts through both benches
proc ::belstack::study::fire {sizing spec tables folder} {
    variable attempts
    set rows {}
    set networks {}
    foreach {name gate adjust what} $attempts {
        if {[catch {attempt $spec $tables $sizing $gate $adjust} tried options]} {
            if {[dict get $options -errorcode] ne {BELSTACK SIZE}} { return -options $options $tried }
            dict set networks $name [list refused $tried]
            continue
        }
        dict set networks $name [list [dict get $tried turn_on farads] [dict get $tried gate_caps farads] \
            [dict get $tried gate_caps l] [dict get $tried balance] [dict get $tried gate drive]]
        set runs [::belstack::confirm::run $tried [dict get $spec corners] [file join $folder $name]]
        set holds {}
        foreach {figure sense} {stress_v max spread_v max armed_v min held_v min on_v max} {
            lappend holds [lindex [::belstack::size::worst $sense [dict map {corner run} $runs {dict get $run $figure}]] 0]
        }
        dict lappend networks $name $holds
        dict for {corner run} $runs {
            lassign [::belstack::size::stressing $run [dict get $tried depth]] value device term
            set vds [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 1 [dict get $tried depth]] {dict get $run vds${i}_v}]]
            set vgs [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 2 [dict get $tried depth]] {dict get $run vgs${i}_v}]]
            set over [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 1 [dict get $tried depth]] {dict get $run over${i}_ns}]]
            lappend rows [list $name $corner [dict get $run stress_fire_v] M$device $term [dict get $run fall_ps] $vds $vgs $over]
        }
    }
    list $rows $networks
}

# worst of each attempt
proc ::belstack::study::attempt_worst {rows} {
    if {![llength $rows]} { error "study: no rows" }
    set stresses {}
    set falls {}
    foreach row $rows {
        lassign $row name corner stress device term fall
        foreach value [list $stress $fall] {
            if {![string is double -strict $value]} { error "study: '$row' is not a row of figures" }
        }
        dict set stresses $name $corner $stress
        dict set falls $name $corner $fall
    }
    set result {}
    dict for {name values} $stresses {
        dict set result $name [concat [::belstack::size::worst max $values] [::belstack::size::worst max [dict get $falls $name]]]
    }
    return $result
}

proc ::belstack::study::write_fire {sizing rows networks path command} {
    variable attempts
    variable fire_figures
    set worst [attempt_worst $rows]
    set budget [expr {[dict get $sizing budgets fall] * 1e12}]
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# attempts at the fire-edge stress of [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# fire bench at every corner on the schematic with the pw2dn junctions, until every gate has recovered, and the hold bench beside it;"
    puts $f "# stress_v counts |Vds| of M1 to M4 and |Vgs| and |Vgd| of M2 to M4, the rating is [dict get $sizing rating] V, the fall budget [format %.4g $budget] ps"
    foreach {name gate adjust what} $attempts {
        puts $f "# $name: $what"
        if {[lindex [dict get $networks $name] 0] eq "refused"} {
            puts $f "#   refused by the equations: [lindex [dict get $networks $name] 1]"
            continue
        }
        lassign [dict get $networks $name] turn_on gate_caps length balance drive holds
        lassign [dict get $worst $name] stress corner fall fall_corner
        puts $f [format "#   turn-on %s fF, gate capacitors %s fF at l = %s um, balance sides %s um, drive %.3f V" \
            [join [lmap c $turn_on {format %.4g [expr {$c * 1e15}]}] /] [join [lmap c $gate_caps {format %.4g [expr {$c * 1e15}]}] /] \
            $length [join $balance /] $drive]
        puts $f [format "#   worst stress %.4g V at %s, worst fall %.4g ps at %s%s" $stress $corner $fall $fall_corner \
            [expr {$fall > $budget ? ", past the fall budget" : ""}]]
        puts $f [format "#   hold bench at the sized re-arm time, worst corners: stress_off %.4g V, spread %.3g V, armed %.4g V, held %.4g V, on %.3g V" {*}$holds]
    }
    puts $f [join [list attempt corner {*}$fire_figures] \t]
    foreach row $rows {
        set fields [lrange $row 0 1]
        lappend fields [format %.4g [lindex $row 2]] [lindex $row 3] [lindex $row 4]
        foreach value [lrange $row 5 end] { lappend fields [format %.4g $value] }
        puts $f [join $fields \t]
    }
    close $f
    file rename -force $path.new $path
    return $path
}
