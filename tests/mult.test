namespace eval multtest {
    variable groups {unit m mult}
    variable samples 200

    # instance parameters of each group
    variable units {unit {} m {m=4} mult {m=4 mult=4}}

    # mismatch deck
    proc deck {corner seed} {
        variable groups
        variable samples
        variable units
        set cell [::belstack::kit::cell sky130 nfet_01v8]
        set text "* mult: $cell of l 0.5 um and w 2 um as one unit, m=4 and m=4 mult=4, corner [dict get $corner name]\n"
        append text [::belstack::kit::header sky130 $corner {} 1 $seed]
        append text "vg g 0 0.6\nvd d 0 0.9\n"
        set echoes {}
        foreach group $groups {
            append text "* $group\n"
            for {set index 1} {$index <= $samples} {incr index} {
                set name ${group}_$index
                append text "vs$name d d$name 0\n"
                append text [string trimright "x$name d$name g 0 0 $cell l=0.5 w=2 [dict get $units $group]"]\n
                lappend echoes "echo \"drain $group $index = \$&vs$name#branch\""
            }
        }
        append text ".control\nop\n[join $echoes \n]\n.endc\n.end\n"
        return $text
    }

    # drain currents from a log
    proc parse {log samples} {
        variable groups
        set found {}
        foreach line [split $log \n] {
            set line [string trim $line]
            if {![string match "drain *" $line]} continue
            if {![regexp {^drain (\S+) (\S+) =\s*(\S*)$} $line -> group index value]} {
                error "mult: cannot read '$line'"
            }
            if {$group ni $groups} {
                error "mult: the log has group $group, which was not run"
            }
            if {![string is integer -strict $index] || $index < 1 || $index > $samples} {
                error "mult: the log has sample $index of $group, outside 1 to $samples"
            }
            if {![::belstack::units::number $value]} {
                error "mult: sample $index of $group is '$value', not a number"
            }
            if {[dict exists $found $group $index]} {
                error "mult: sample $index of $group is given twice"
            }
            dict set found $group $index $value
        }
        set currents {}
        foreach group $groups {
            set list {}
            for {set index 1} {$index <= $samples} {incr index} {
                if {![dict exists $found $group $index]} {
                    error "mult: no current for sample $index of $group"
                }
                lappend list [dict get $found $group $index]
            }
            dict set currents $group $list
        }
        return $currents
    }

    # ratios against the unit
    proc ratios {statistics} {
        lassign [dict get $statistics unit] mean sigma
        set spread [expr {$sigma / $mean}]
        set ratios [list current [expr {[lindex [dict get $statistics m] 0] / $mean}]]
        foreach group {m mult} {
            lassign [dict get $statistics $group] groupmean groupsigma
            lappend ratios $group [expr {$groupsigma / $groupmean / $spread}]
        }
        return $ratios
    }

    # m scales the current alone, and the kit's mismatch term falls as 1/sqrt(mult) (R31)
    proc misses {ratios} {
        set misses {}
        set current [dict get $ratios current]
        if {abs($current / 4 - 1) > 0.02} {
            lappend misses "m=4 carries [format %.5g $current] times the unit's current, not 4 within 2 percent"
        }
        foreach {group low high} {m 0.75 1.33 mult 0.35 0.65} {
            set ratio [dict get $ratios $group]
            if {$ratio < $low || $ratio > $high} {
                lappend misses "the $group group's sigma over mean is [format %.5g $ratio] times the unit's, outside $low to $high"
            }
        }
        return $misses
    }

    # log of two samples
    variable log {
Circuit: * mult: sky130_fd_pr__nfet_01v8 of l 0.5 um and w 2 um as one unit, m=4 and m=4 mult=4, corner tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
drain unit 1 = 1.0e-05
drain unit 2 = 1.2e-05
drain m 1 = 4.1e-05
drain m 2 = 4.5e-05
drain mult 1 = 4.3e-05
drain mult 2 = 4.4e-05
Note: Simulation executed from .control section
}
}

test mult-parse "every current of a log comes back under its group, in sample order" -body {
    multtest::parse $multtest::log 2
} -result {unit {1.0e-05 1.2e-05} m {4.1e-05 4.5e-05} mult {4.3e-05 4.4e-05}}

test mult-parse-refused "a missing, garbled, repeated, cut or unknown current is refused" -body {
    lmap change {
        {"drain mult 2 = 4.4e-05\n" ""} {"1.2e-05" "1.2e-0.5"} {"1.2e-05" ""} {"drain m 2 = 4.5e-05" "drain m 1 = 4.5e-05"}
        {"drain m 2 = 4.5e-05" "drain m = 4.5e-05"} {"drain m 2" "drain m 3"} {"drain mult 2" "drain many 2"}
    } {
        list [catch {multtest::parse [string map $change $multtest::log] 2} message] $message
    }
} -result {{1 {mult: no current for sample 2 of mult}} {1 {mult: sample 2 of unit is '1.2e-0.5', not a number}} {1 {mult: sample 2 of unit is '', not a number}} {1 {mult: sample 1 of m is given twice}} {1 {mult: cannot read 'drain m = 4.5e-05'}} {1 {mult: the log has sample 3 of m, outside 1 to 2}} {1 {mult: the log has group many, which was not run}}}

test mult-ratios "ratios against a hand calculation" -body {
    # hand calculation of sigma over mean: unit 0.1, m 0.48/4.0 = 0.12, mult 0.2/4.0 = 0.05
    set ratios [multtest::ratios {unit {1.0 0.1} m {4.0 0.48} mult {4.0 0.2}}]
    lmap {key expected} {current 4.0 m 1.2 mult 0.5} { near [dict get $ratios $key] $expected 1e-12 }
} -result {1 1 1}

test mult-limits "ratios just inside every limit pass, and just past each one fail" -body {
    set inside {current 3.9201 m 0.7501 mult 0.3501}
    set results [list [llength [multtest::misses $inside]] [llength [multtest::misses {current 4.0799 m 1.3299 mult 0.6499}]]]
    foreach {key value} {current 3.9199 current 4.0801 m 0.7499 m 1.3301 mult 0.3499 mult 0.6501} {
        lappend results [multtest::misses [dict replace $inside $key $value]]
    }
    set results
} -result {0 0 {{m=4 carries 3.9199 times the unit's current, not 4 within 2 percent}} {{m=4 carries 4.0801 times the unit's current, not 4 within 2 percent}} {{the m group's sigma over mean is 0.7499 times the unit's, outside 0.75 to 1.33}} {{the m group's sigma over mean is 1.3301 times the unit's, outside 0.75 to 1.33}} {{the mult group's sigma over mean is 0.3499 times the unit's, outside 0.35 to 0.65}} {{the mult group's sigma over mean is 0.6501 times the unit's, outside 0.35 to 0.65}}}

test mult-mismatch "m=4 keeps one unit's mismatch and m=4 mult=4 halves it, at tt" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set corner [::belstack::size::corner $spec tt]
    set deck [::belstack::ngspice::deck [fresh mult] [multtest::deck $corner 1]]
    set currents [multtest::parse [lindex [::belstack::ngspice::run [list $deck]] 0] $multtest::samples]
    set statistics [dict map {group values} $currents { ::belstack::clamp::statistics $values }]
    set ratios [multtest::ratios $statistics]
    foreach group $multtest::groups {
        lassign [dict get $statistics $group] mean sigma
        puts [format "mult: %-4s sigma over mean %.4f" $group [expr {$sigma / $mean}]]
    }
    multtest::misses $ratios
} -result {}
