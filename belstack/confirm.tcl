namespace eval ::belstack::confirm {
    # default benches
    variable benches {hold fire}
    # ngspice starts as in the sign-off, so that the tool's runs and the sign-off read decks alike
    variable init {{set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# deck at one corner
proc ::belstack::confirm::deck {sizing bench corner card {seed 0}} {
    set text [::belstack::benches::$bench $sizing $card]
    set title [string range $text 0 [string first \n $text]]
    set body [string range $text [string length $title] end]
    set parameters [dict create cload [dict get $sizing load] vhv [dict get $sizing hv]]
    set header [::belstack::kit::header [dict get $sizing kit] $corner $parameters [expr {$seed > 0}] [expr {max(1, $seed)}]]
    return "$title$header[block $sizing]$body"
}

# the block's netlist, or the one that a sizing carries, as a study of another core gives it
proc ::belstack::confirm::block {sizing} {
    if {[dict exists $sizing netlist]} { return [dict get $sizing netlist] }
    ::belstack::netlist::text $sizing
}

# figure names from echo lines
proc ::belstack::confirm::names {text} {
    set names {}
    foreach {match name} [regexp -all -line -inline {^\s*echo "(\w+) = \$&\w+"$} $text] {
        lappend names $name
    }
    if {![llength $names]} { error "the deck prints no figure" }
    return $names
}

# guarded error lines
proc ::belstack::confirm::guarded {text} {
    set names [names $text]
    set lines {}
    foreach {match line name} [regexp -all -line -inline {^\s*echo "(error: (\w+): [^"]*)"$} $text] {
        if {$name in $names} { lappend lines $line }
    }
    return $lines
}

# figures from a log
proc ::belstack::confirm::parse {log names} {
    variable number
    set figures {}
    set errors {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^error: (\w+): (.*)$} $line -> name message] && $name in $names} {
            if {[dict exists $figures $name] || [dict exists $errors $name]} { error "$name is printed twice" }
            dict set errors $name $message
            continue
        }
        if {[string match error:* $line]} { error "the bench reports $line" }
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $names} continue
        if {![regexp "^$number\$" $value]} { error "$name is '$value', not a number" }
        if {[dict exists $figures $name] || [dict exists $errors $name]} { error "$name is printed twice" }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name] && ![dict exists $errors $name]} { error "no $name in the log" }
    }
    if {[dict size $errors]} { dict set figures errors $errors }
    return $figures
}

# every error line that the deck itself prints
proc ::belstack::confirm::own {text} {
    lmap {match line} [regexp -all -line -inline {^\s*echo "(error: [^"]*)"$} $text] {set line}
}

# bench runs at once; the deck's own error lines pass ngspice's check, so that parse names them as the bench's
proc ::belstack::confirm::launch {sizing jobs folder} {
    variable init
    set card [::belstack::benches::card [dict get $sizing kit]]
    set decks {}
    set expected {}
    set allowed {}
    foreach job $jobs {
        lassign $job name bench corner seed
        set text [deck $sizing $bench $corner $card $seed]
        lappend decks [::belstack::ngspice::deck [file join $folder $name] $text $init]
        lappend expected [names $text]
        lappend allowed {*}[own $text]
    }
    set results {}
    foreach deck $decks log [::belstack::ngspice::run $decks "" [lsort -unique $allowed]] names $expected job $jobs {
        lassign $job name bench corner
        if {[catch {parse $log $names} figures]} {
            error "the $bench bench at [dict get $corner name]: $figures (run folder [file dirname $deck])"
        }
        lappend results $figures
    }
    return $results
}

# benches at every corner
proc ::belstack::confirm::run {sizing corners folder {only {}}} {
    variable benches
    set chosen [expr {[llength $only] ? $only : $benches}]
    set jobs {}
    foreach corner $corners {
        foreach bench $chosen {
            lappend jobs [list ${bench}_[dict get $corner name] $bench $corner 0]
        }
    }
    set results {}
    foreach job $jobs figures [launch $sizing $jobs $folder] {
        lassign $job run bench corner
        dict for {figure value} $figures {
            if {$figure eq "errors"} {
                dict for {name message} $value { dict set results [dict get $corner name] errors $name $message }
                continue
            }
            if {$bench eq "fire" && $figure eq "stress_v"} { set figure stress_fire_v }
            dict set results [dict get $corner name] $figure $value
        }
        if {$bench eq "fire"} {
            dict set results [dict get $corner name] droop_v [expr {[dict get $corner vdd] - [dict get $figures g1_least_v]}]
        }
    }
    return $results
}

# the divider's share of the held current is scaled to the model file's temperature coefficient,
# because ngspice keeps the body of the high-resistance poly flat
proc ::belstack::confirm::leakage_tc {sizing corner leakage_ua} {
    set kit [dict get $sizing kit]
    set divider [dict get $sizing divider]
    set width [dict get $divider width]
    set length [dict get $divider length]
    set segment [::belstack::passives::resistor $kit $corner $width $length]
    set ratio [::belstack::passives::ratio $kit $corner $width $length [dict get $corner temp]]
    set current [expr {[dict get $sizing hv] / ([dict get $sizing depth] * $segment) * 1e6}]
    expr {$leakage_ua + $current * (1.0 / $ratio - 1.0)}
}

# missed budgets at worst corners
proc ::belstack::confirm::unmet {sizing simulated budget scopes} {
    set hv [dict get $sizing hv]
    set checks [list \
        fall fall_ps max [expr {[dict get $budget fall] * 1e12}] \
        held held_v min [expr {$hv - [dict get $budget held]}] \
        leakage leakage_tc_ua max [expr {[dict get $budget leakage] * 1e6}] \
        stress stress_v max [dict get $budget stress] \
        spread spread_v max [dict get $budget spread] \
        discharge on_v max [dict get $budget discharge] \
        droop droop_v max [dict get $budget droop] \
        armed armed_v min [dict get $budget armed]]
    set missed {}
    foreach {budget_name figure sense limit} $checks {
        set values {}
        foreach corner [expr {[dict exists $scopes $budget_name] ? [dict get $scopes $budget_name] : [dict keys $simulated]}] {
            if {![dict exists $simulated $corner $figure]} { error "no $figure simulated at $corner" }
            dict set values $corner [dict get $simulated $corner $figure]
        }
        lassign [::belstack::size::worst $sense $values] value corner
        if {$sense eq "max" ? $value > $limit : $value < $limit} {
            lappend missed [list $budget_name $corner $value $limit]
        }
    }
    return $missed
}

# mismatch runs by seed
proc ::belstack::confirm::samples {sizing bench corner seeds folder} {
    if {![llength $seeds]} { error "no seeds" }
    set jobs {}
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} { error "seed $seed is not a positive integer" }
        lappend jobs [list ${bench}_[dict get $corner name]_$seed $bench $corner $seed]
    }
    set results {}
    foreach seed $seeds figures [launch $sizing $jobs $folder] {
        dict set results $seed $figures
    }
    return $results
}
