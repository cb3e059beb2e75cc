namespace eval ::belstack::study {
    variable figures {held_v stress_rearm_v armed_v rearm_us}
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
