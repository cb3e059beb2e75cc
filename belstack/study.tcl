namespace eval ::belstack::study {
    variable figures {held_v stress_rearm_v armed_v rearm_us}
    variable spread_figures {stress_v stress_rearm_v stress_fall_v stress_rise_v spread_v spread_armed_v held_v armed_v von_v}
    # Rc from well below the re-arm bound to well above the hold bound
    variable below {0.0625 0.25 0.5 0.75 1.0}
    variable above {1.0 1.5 2.0 4.0}
}

# the sizing with Rc drawn for OHMS at the typical corner
proc ::belstack::study::rc {sizing spec ohms} {
    set kit [dict get $sizing kit]
    set typical [::belstack::size::typical $spec]
    set length [::belstack::size::length $kit $typical $ohms]
    dict set sizing rc length $length
    dict set sizing rc ohms [::belstack::passives::resistor $kit $typical [dict get $sizing rc width] $length]
    return $sizing
}

# the hold bench at every corner over Rc, both bounds of the equations included; the rows and
# the least and greatest Rc that the runs show within the stress and hold budgets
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
            foreach figure $figures { lappend row [dict get $run $figure] }
            lappend rows $row
        }
    }
    return $rows
}

# the least Rc whose re-arm stress holds at every corner and the greatest whose held level does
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
    puts $f "# rearm_us ends at the close of the bench's re-arm window, 1.5 times the sized re-arm time"
    puts $f [format "# bounds of the equations: %.4g to %.4g MOhm, sized %.4g MOhm" \
        [expr {[dict get $sizing rc min] / 1e6}] [expr {[dict get $sizing rc max] / 1e6}] [expr {[dict get $sizing rc ohms] / 1e6}]]
    foreach {what value limit} [list "re-arm stress within [dict get $budget stress] V at every corner from" $low "least swept" \
            "held level at or above [format %.4g $held] V at every corner up to" $high "greatest swept"] {
        puts $f [expr {$value eq "" ? "# $what no swept Rc" : [format "# %s %.4g MOhm (%s)" $what [expr {$value / 1e6}] $limit]}]
    }
    puts $f [join [list rc_mohm corner {*}$figures] \t]
    foreach row $rows {
        set fields [list [format %.4g [expr {[lindex $row 0] / 1e6}]] [lindex $row 1]]
        foreach value [lrange $row 2 end] { lappend fields [format %.5g $value] }
        puts $f [join $fields \t]
    }
    close $f
    file rename -force $path.new $path
    return $path
}

# the hold bench at one corner with the kit's mismatch, seeds 1 to SAMPLES; rows of seed and figures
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
