namespace eval ::belstack::spec {
    variable keys {block kit hv load vdd corners limits}
}

proc ::belstack::spec::refuse {path key message} {
    return -code error -errorcode [list BELSTACK SPEC $key] "spec $path: $key: $message"
}

# a checked spec, every quantity in SI units and every corner as its dict from the limits file
proc ::belstack::spec::read {path} {
    variable keys
    if {[catch {open $path} f]} {
        error "spec $path: cannot be read"
    }
    set text [::read $f]
    close $f
    # comment lines
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "spec $path: not a Tcl dict of keys and values"
    }
    set seen {}
    foreach {key value} $text {
        if {$key in $seen} { refuse $path $key "given twice" }
        lappend seen $key
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} { refuse $path $key "unknown key" }
    }
    foreach key $keys {
        if {![dict exists $text $key]} { refuse $path $key "missing" }
    }
    set spec {}

    set block [dict get $text block]
    if {![regexp {^[a-z][a-z0-9_]*$} $block]} {
        refuse $path block "'$block' is not a cell name"
    }
    dict set spec block $block

    set kit [dict get $text kit]
    if {[catch {::belstack::kit::folder $kit} message]} {
        refuse $path kit $message
    }
    dict set spec kit $kit

    foreach {key kind} {hv voltage load capacitance} {
        if {[catch {::belstack::units::parse [dict get $text $key] $kind} value]} {
            refuse $path $key $value
        }
        if {$value <= 0} { refuse $path $key "must be above zero" }
        dict set spec $key $value
    }

    set range [dict get $text vdd]
    if {[catch {dict size $range}] || [lsort [dict keys $range]] ne {max min}} {
        refuse $path vdd "must be a dict of min and max"
    }
    foreach bound {min max} {
        if {[catch {::belstack::units::parse [dict get $range $bound] voltage} value]} {
            refuse $path vdd "$bound: $value"
        }
        dict set spec vdd $bound $value
    }
    if {[dict get $spec vdd min] <= 0 || [dict get $spec vdd min] >= [dict get $spec vdd max]} {
        refuse $path vdd "min must be above zero and below max"
    }

    set limits [dict get $text limits]
    if {[catch {::belstack::limits::document $limits} document]} {
        refuse $path limits $document
    }
    set theirs [expr {[dict exists $document top kit] ? [dict get $document top kit] : ""}]
    if {$theirs ne $kit} {
        refuse $path kit "$kit differs from the kit '$theirs' of $limits"
    }
    dict set spec limits $limits
    if {[catch {::belstack::kit::corners $document} known]} {
        refuse $path limits $known
    }

    set names [dict get $text corners]
    if {[llength $names] == 0} { refuse $path corners "no corner is named" }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        refuse $path corners "a corner is named twice"
    }
    set corners {}
    foreach name $names {
        set found {}
        foreach corner $known {
            if {[dict get $corner name] eq $name} { set found $corner }
        }
        if {$found eq ""} { refuse $path corners "$name is not a corner of $limits" }
        set vdd [dict get $found vdd]
        if {$vdd < [dict get $spec vdd min] - 1e-9 || $vdd > [dict get $spec vdd max] + 1e-9} {
            refuse $path corners "$name has vdd $vdd V, outside the supply range"
        }
        lappend corners $found
    }
    foreach corner $known {
        if {[dict get $corner name] ni $names} {
            refuse $path corners "the corner [dict get $corner name] of $limits is left out"
        }
    }
    dict set spec corners $corners

    # rows judged at another supply or load
    if {[catch {::belstack::limits::rows $limits} rows]} { refuse $path limits $rows }
    foreach row $rows {
        if {[dict exists $row cell] && [dict get $row cell] ne $block} continue
        if {![dict exists $row at]} continue
        foreach {key at unit} {hv vhv V load cload F} {
            if {![dict exists $row at $at]} continue
            set value [dict get $row at $at]
            if {![::belstack::units::number $value]} {
                refuse $path limits "the row [dict get $row name] has $at = '$value', not a number"
            }
            if {abs($value - [dict get $spec $key]) > 1e-9 * [dict get $spec $key]} {
                refuse $path $key "[format %g [dict get $spec $key]] $unit differs from $at = $value $unit of the row [dict get $row name] in $limits"
            }
        }
    }

    # levels that no switch holds at hv
    set hv [dict get $spec hv]
    set band $::belstack::benches::band
    foreach row $rows {
        if {[dict exists $row cell] && [dict get $row cell] ne $block} continue
        set name [dict get $row name]
        if {$name ni {hold_level armed_level}} continue
        if {![dict exists $row min] || ![::belstack::units::number [dict get $row min]]} {
            refuse $path limits "the row $name has no min"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {$unit ne "V"} { refuse $path limits "the row $name is in '$unit', not V" }
        set level [dict get $row min]
        # the hold bench arms within its re-arm band under the held level, which lies below hv
        set room [expr {$name eq "armed_level" ? $band : 0.0}]
        if {$level >= $hv - $room - 1e-9} {
            refuse $path limits "the row $name asks for at least $level V, which a switch on hv = [format %g $hv] V cannot hold[expr {$room > 0 ? " within the hold bench's re-arm band of $band V" : ""}]"
        }
    }
    return $spec
}

# the checked spec, one key a line, into FOLDER/BLOCK.tcl
proc ::belstack::spec::write {spec folder} {
    ::belstack::dictfile $folder [dict get $spec block] "written by belstack spec from the checked spec; values in SI units" $spec
}
