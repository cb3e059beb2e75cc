namespace eval ::belstack::clamp {}

# diode-connected fingers, each fed its own current; with MISMATCH 1 the kit draws every instance's
# own mismatch from SEED, with 0 the fingers sit at the corner's nominal
proc ::belstack::clamp::deck {kit corner lengths width current samples seed {mismatch 1}} {
    set cell [::belstack::kit::cell $kit nfet_01v8]
    set text "* clamp: $cell fingers of $width um at [format %.4g $current] A, corner [dict get $corner name]\n"
    append text [::belstack::kit::header $kit $corner {} $mismatch $seed]
    set echoes {}
    set group 0
    foreach length $lengths {
        incr group
        append text "* l = $length\n"
        for {set index 1} {$index <= $samples} {incr index} {
            set node n${group}_$index
            append text "i${group}_$index 0 $node $current\n"
            append text "xc${group}_$index $node $node 0 0 $cell l=$length w=$width\n"
            lappend echoes "echo \"clamp $length $index = \$&v($node)\""
        }
    }
    append text ".control\nop\n[join $echoes \n]\n.endc\n.end\n"
    return $text
}

# values of a log, length -> list in sample order; each must come exactly once
proc ::belstack::clamp::parse {log lengths samples} {
    set found {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![string match "clamp *" $line]} continue
        if {![regexp {^clamp (\S+) (\S+) = (\S*)$} $line -> length index value]} {
            error "clamp: cannot read '$line'"
        }
        if {$length ni $lengths} {
            error "clamp: the log has length $length, which was not run"
        }
        if {![string is integer -strict $index] || $index < 1 || $index > $samples} {
            error "clamp: the log has sample $index of length $length, outside 1 to $samples"
        }
        if {![::belstack::units::number $value]} {
            error "clamp: sample $index of length $length is '$value', not a number"
        }
        if {[dict exists $found $length $index]} {
            error "clamp: sample $index of length $length is given twice"
        }
        dict set found $length $index $value
    }
    set values {}
    foreach length $lengths {
        set list {}
        for {set index 1} {$index <= $samples} {incr index} {
            if {![dict exists $found $length $index]} {
                error "clamp: no value for sample $index of length $length"
            }
            lappend list [dict get $found $length $index]
        }
        dict set values $length $list
    }
    return $values
}

# mean and sample standard deviation
proc ::belstack::clamp::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "clamp: statistics need at least 2 values, not $count"
    }
    set sum 0.0
    foreach value $values {
        if {![::belstack::units::number $value]} {
            error "clamp: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# clamp voltage per length: the nominal from a deck without mismatch, mean, sigma and mean plus
# three sigma from SAMPLES fingers of each length, each with its own mismatch
proc ::belstack::clamp::montecarlo {kit corner lengths width current samples seed folder} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "clamp: at least 2 samples are needed, not $samples"
    }
    if {![::belstack::units::number $current] || $current <= 0} {
        error "clamp: a current of $current A, where a positive one is needed"
    }
    if {![::belstack::units::number $width] || $width <= 0} {
        error "clamp: a width of $width um, where a positive one is needed"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "clamp: seed $seed, where a positive integer is needed"
    }
    if {![llength $lengths]} {
        error "clamp: no lengths"
    }
    foreach length $lengths {
        if {![::belstack::units::number $length] || $length <= 0} {
            error "clamp: a length of $length um, where a positive one is needed"
        }
    }
    if {[llength [lsort -real -unique $lengths]] != [llength $lengths]} {
        error "clamp: a length is given twice in $lengths"
    }

    # both decks at once
    set decks [list \
        [::belstack::ngspice::deck [file join $folder mismatch] [deck $kit $corner $lengths $width $current $samples $seed]] \
        [::belstack::ngspice::deck [file join $folder nominal] [deck $kit $corner $lengths $width $current 1 $seed 0]]]
    set values {}
    foreach deck $decks log [::belstack::ngspice::run $decks] count [list $samples 1] {
        if {[catch {parse $log $lengths $count} parsed]} {
            error "[file rootname $deck].log: $parsed"
        }
        lappend values $parsed
    }
    lassign $values drawn nominal

    set result {}
    foreach length $lengths {
        lassign [statistics [dict get $drawn $length]] mean sigma
        dict set result $length [dict create nominal [lindex [dict get $nominal $length] 0] \
            mean $mean sigma $sigma worst [expr {$mean + 3 * $sigma}] samples $samples]
    }
    return $result
}
