namespace eval reviewtest {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable summaries {mean sigma mean_plus_3sigma mean_less_3sigma}

    proc lines {path} {
        if {[catch {open $path} f]} {
            error "cannot read $path"
        }
        set text [read $f]
        close $f
        split [string trimright $text \n] \n
    }

    proc write {folder name text} {
        set path [file join $folder $name]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    # copy with text replaced
    proc changed {text args} {
        foreach {from to} $args {
            if {[string first $from $text] < 0} {
                error "no '$from' to change"
            }
            set text [string map [list $from $to] $text]
        }
        return $text
    }

    # half a last-digit unit
    proc half_unit {value digits} {
        if {$value == 0} { return 0.0 }
        expr {0.5 * 10.0 ** (floor(log10(abs($value))) - $digits + 1)}
    }

    proc significant {text} {
        regsub {[eE].*$} $text "" mantissa
        set digits [string trimleft [string map {. "" - "" + ""} $mantissa] 0]
        string length $digits
    }

    # rc sweep header
    proc sweep_header {path} {
        variable number
        set forms [list \
            equations "bounds of the equations:" \
                "^# bounds of the equations: ($number) to ($number) MOhm, sized ($number) MOhm\$" {least greatest sized} \
            stress "re-arm stress within" \
                "^# re-arm stress within ($number) V at every corner from ($number) MOhm \\(\[^()\]*\\)\$" {stress from} \
            held "held level at or above" \
                "^# held level at or above ($number) V at every corner up to ($number) MOhm \\(\[^()\]*\\)\$" {held up_to}]
        set header {}
        set found {}
        set index 0
        foreach line [lines $path] {
            incr index
            foreach {name wording pattern keys} $forms {
                if {![string match "# $wording*" $line]} continue
                if {$name in $found} {
                    error "$path:$index: '$wording' is given twice"
                }
                set values [lrange [regexp -inline $pattern $line] 1 end]
                if {[llength $values] != [llength $keys]} {
                    error "$path:$index: unreadable line: $line"
                }
                foreach key $keys value $values {
                    dict set header $key $value
                }
                lappend found $name
            }
        }
        foreach {name wording pattern keys} $forms {
            if {$name ni $found} {
                error "$path: no line '# $wording'"
            }
        }
        return $header
    }

    # sized Rc against its bounds
    proc rc_place {header} {
        set sized [dict get $header sized]
        set misses {}
        foreach {key side what} {
            from below "the least Rc within the re-arm stress budget"
            up_to above "the greatest Rc within the hold budget"
            least below "the lower bound of the equations"
            greatest above "the upper bound of the equations"
        } {
            set bound [dict get $header $key]
            if {($side eq "below" && $sized < $bound) || ($side eq "above" && $sized > $bound)} {
                lappend misses "$sized MOhm is $side $what, $bound MOhm"
            }
        }
        if {[llength $misses]} {
            return "outside: [join $misses {; }]"
        }
        return inside
    }

    # sizing report Rc row
    proc report_rc {path} {
        variable number
        set lines [lines $path]
        set rows [lsearch -all -exact [lmap line $lines {string trim $line}] "* - charge resistor Rc"]
        if {[llength $rows] != 1} {
            error "$path: [llength $rows] rows 'charge resistor Rc', where one is needed"
        }
        set index [expr {[lindex $rows 0] + 1}]
        set line [string trim [lindex $lines $index]]
        if {![regexp "^- ($number) MOhm \\(\[^()\]*\\), bounds ($number) to ($number) MOhm\$" $line -> sized least greatest]} {
            error "$path:[expr {$index + 1}]: unreadable size of Rc: $line"
        }
        dict create sized $sized least $least greatest $greatest
    }

    # the report gives Rc to four significant digits and its bounds to three, and the sweep every figure
    # to four, so each comparison allows the rounding of both and a part in 1e9 more, to keep a
    # difference of exactly that rounding from being lost to the binary fractions
    proc belongs {header report budgets} {
        set differ {}
        foreach {key digits} {sized 4 least 3 greatest 3} {
            set swept [dict get $header $key]
            set sized [dict get $report $key]
            if {abs($swept - $sized) > [half_unit $swept 4] + [half_unit $sized $digits] + 1e-9 * abs($sized)} {
                lappend differ "$key $swept MOhm in the sweep, $sized MOhm in the report"
            }
        }
        foreach key {stress held} {
            set swept [dict get $header $key]
            set budget [dict get $budgets $key]
            if {abs($swept - $budget) > [half_unit $swept 4] + 1e-9} {
                lappend differ "$key $swept V in the sweep, $budget V in the sizing"
            }
        }
        if {[llength $differ]} {
            return "differs: [join $differ {; }]"
        }
        return same
    }

    # sizing budgets
    proc budgets {} {
        set spec [::belstack::spec::read spec/stack_switch.spec]
        set budget [::belstack::size::budgets $spec [::belstack::size::rows $spec]]
        dict create stress [dict get $budget stress] held [expr {[dict get $spec hv] - [dict get $budget held]}]
    }

    # hold bench monte carlo
    proc montecarlo {path} {
        variable summaries
        set columns {}
        set seeds {}
        set summary {}
        set index 0
        foreach line [lines $path] {
            incr index
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set fields [split $line \t]
            if {![llength $columns]} {
                if {[lindex $fields 0] ne "seed" || [llength $fields] < 2} {
                    error "$path:$index: a header of seed and the figures is needed: $line"
                }
                set columns [lrange $fields 1 end]
                if {[llength [lsort -unique $columns]] != [llength $columns]} {
                    error "$path:$index: a column is named twice"
                }
                continue
            }
            if {[llength $fields] != [llength $columns] + 1} {
                error "$path:$index: [llength $fields] fields under a header of [expr {[llength $columns] + 1}]"
            }
            set name [lindex $fields 0]
            set values [lrange $fields 1 end]
            foreach value $values {
                if {![::belstack::units::number $value]} {
                    error "$path:$index: '$value' is not a number"
                }
            }
            if {$name in $summaries} {
                if {[dict exists $summary $name]} {
                    error "$path:$index: the $name row is given twice"
                }
                dict set summary $name $values
            } elseif {[regexp {^[1-9][0-9]*$} $name]} {
                if {[dict size $summary]} {
                    error "$path:$index: seed $name follows the summary rows"
                }
                if {[dict exists $seeds $name]} {
                    error "$path:$index: seed $name is given twice"
                }
                dict set seeds $name $values
            } else {
                error "$path:$index: '$name' is neither a seed nor a summary row"
            }
        }
        if {![llength $columns]} {
            error "$path: no header"
        }
        foreach name $summaries {
            if {![dict exists $summary $name]} {
                error "$path: no $name row"
            }
        }
        if {[dict size $seeds] < 2} {
            error "$path: [dict size $seeds] seed rows, where at least 2 are needed"
        }
        dict create columns $columns seeds $seeds summary $summary
    }

    proc column {table name} {
        set index [lsearch -exact [dict get $table columns] $name]
        if {$index < 0} {
            error "no column $name"
        }
        return $index
    }

    # every value is written to a few significant digits, so each comparison of the summary rows with
    # the seed rows allows half a unit in the last digit of both
    proc agree {table name} {
        variable summaries
        set index [column $table $name]
        set values [lmap {seed row} [dict get $table seeds] {lindex $row $index}]
        set recorded [lmap key $summaries {lindex [dict get $table summary $key] $index}]
        set digits [tcl::mathfunc::max {*}[lmap value [concat $values $recorded] {significant $value}]]
        set rounding [tcl::mathfunc::max {*}[lmap value $values {half_unit $value $digits}]]
        set count [llength $values]
        set spread [expr {$rounding * sqrt($count / ($count - 1.0))}]
        lassign [::belstack::clamp::statistics $values] mean sigma
        set expected [list $mean $sigma [expr {$mean + 3 * $sigma}] [expr {$mean - 3 * $sigma}]]
        set allowed [list $rounding $spread [expr {$rounding + 3 * $spread}] [expr {$rounding + 3 * $spread}]]
        set differ {}
        foreach key $summaries value $recorded from $expected room $allowed {
            if {abs($value - $from) > $room + [half_unit $value $digits] + 1e-9 * abs($value)} {
                lappend differ "$key of $name $value recorded, [format %.6g $from] from the seeds"
            }
        }
        if {[llength $differ]} {
            return "disagree: [join $differ {; }]"
        }
        return agree
    }

    # three-sigma limit check
    proc judge {table figure limit} {
        set value [lindex [dict get $table summary mean_plus_3sigma] [column $table $figure]]
        if {$value > $limit} {
            return "outside: mean plus 3 sigma of $figure $value V above $limit V"
        }
        return inside
    }

    # limits row maximum
    proc row_max {path name} {
        set found {}
        foreach row [::belstack::toml::tables [::belstack::toml::read $path] spec] {
            if {[dict exists $row name] && [dict get $row name] eq $name} { lappend found $row }
        }
        if {[llength $found] != 1} {
            error "$path: [llength $found] rows $name, where one is needed"
        }
        set row [lindex $found 0]
        if {![dict exists $row max] || ![::belstack::units::number [dict get $row max]]} {
            error "$path: the row $name has no max"
        }
        dict get $row max
    }

    # edited monte carlo copy
    proc edited {folder path row column value} {
        set text {}
        foreach line [lines $path] {
            set fields [split $line \t]
            if {[lindex $fields 0] eq $row} {
                if {$column eq ""} continue
                if {$value eq ""} {
                    set fields [lreplace $fields $column $column]
                } else {
                    lset fields $column $value
                }
                set line [join $fields \t]
            }
            append text $line \n
        }
        write $folder [file tail $path] $text
    }

    proc limits {folder max} {
        write $folder limits.toml "\[\[spec\]\]\nname = \"stress_off\"\nfigure = \"hold.stress_v\"\nmax = $max\nunit = \"V\"\n"
    }

    # operating point with the supply diode replaced by a 4 um2 pd2nw diode, or as drawn
    proc diode_deck {name extra {netlist netlist/stack_switch.spice} {replace 1}} {
        set block [join [lines $netlist] \n]
        set count [regsub -all -line {^xds .*$} $block \
            "xds out hv [::belstack::kit::cell sky130 diode_pd2nw_05v5] area=4 perim=8 $extra" replaced]
        if {$count != 1} {
            error "$netlist: $count supply diodes, where one is needed"
        }
        if {$replace} { set block $replaced }
        set corner {name tt process tt vdd 1.8 temp 27 res typical cap typical}
        set lines [list "* supply diode, $name" [::belstack::kit::header sky130 $corner] $block \
            "xdut hv out vdd 0 fire stack_switch" "vhv hv 0 5.0" "vdd vdd 0 {vdd}" "vfire fire 0 0" "cload out 0 1p" \
            [::belstack::benches::nodesets {depth 4 hv 5.0}] .control op {print v(out)} .endc .end]
        ::belstack::ngspice::deck [fresh review-diode-$name] [join $lines \n]\n
    }

    proc out {log} {
        if {![regexp -line {^v\(out\) = (\S+)$} $log -> value] || ![::belstack::units::number $value]} {
            error "no v(out) in the log"
        }
        return $value
    }

    # stand-in sweep and report
    variable sweep {# Rc sweep of stack_switch: written by tests/review.test
# bounds of the equations: 3.6 to 9.456 MOhm, sized 4.5 MOhm
# re-arm stress within 1.55 V at every corner from 1.8 MOhm (least swept)
# held level at or above 4.975 V at every corner up to 9.456 MOhm (greatest swept)
rc_mohm	corner	held_v	stress_rearm_v	armed_v	rearm_us
4.5	tt	4.9999	1.278	4.9977	22.797
}
    variable report {Sizes
-----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - set by
   * - charge resistor Rc
     - 4.5 MOhm (0.35 x 610.12 um), bounds 3.6 to 9.46 MOhm
     - re-arm stress below, hold budget above
}
}

# R19 Rc bounds
test review-r19-recorded "the sized Rc of the recorded sweep lies inside its bounds, and the sweep is of the sized design" -body {
    set header [reviewtest::sweep_header tests/cases/rc_sweep.tsv]
    set report [reviewtest::report_rc doc/sizing_stack_switch.rst]
    list [reviewtest::rc_place $header] [reviewtest::belongs $header $report [reviewtest::budgets]]
} -result {inside same}

test review-r19-header "the header lines are read by their wording, whatever columns and notes the rows carry" -body {
    set folder [fresh review-r19-header]
    set text [reviewtest::changed $reviewtest::sweep \
        "rc_mohm\tcorner" "rc_mohm\tsettled\tcorner" "4.5\ttt" "# the re-arm of one row did not settle\n4.5\tyes\ttt"]
    set header [reviewtest::sweep_header [reviewtest::write $folder rc_sweep.tsv "# held level is read below\n$text"]]
    list [dict get $header sized] [dict get $header from] [dict get $header up_to] [dict get $header least] \
        [dict get $header greatest] [dict get $header stress] [dict get $header held]
} -result {4.5 1.8 9.456 3.6 9.456 1.55 4.975}

test review-r19-place "a sized Rc just past each bound is outside, one on it inside" -body {
    set result {}
    foreach {from to} {
        "sized 4.5" "sized 4.5"
        "sized 4.5" "sized 3.6"
        "sized 4.5" "sized 3.599"
        "sized 4.5" "sized 9.456"
        "sized 4.5" "sized 9.457"
        "from 1.8" "from 4.5"
        "from 1.8" "from 4.501"
        "up to 9.456" "up to 4.5"
        "up to 9.456" "up to 4.499"
    } {
        set folder [fresh review-r19-place]
        set path [reviewtest::write $folder rc_sweep.tsv [reviewtest::changed $reviewtest::sweep $from $to]]
        lappend result [reviewtest::rc_place [reviewtest::sweep_header $path]]
    }
    join $result \n
} -result {inside
inside
outside: 3.599 MOhm is below the lower bound of the equations, 3.6 MOhm
inside
outside: 9.457 MOhm is above the greatest Rc within the hold budget, 9.456 MOhm; 9.457 MOhm is above the upper bound of the equations, 9.456 MOhm
inside
outside: 4.5 MOhm is below the least Rc within the re-arm stress budget, 4.501 MOhm
inside
outside: 4.5 MOhm is above the greatest Rc within the hold budget, 4.499 MOhm}

test review-r19-garbled "a header line that is missing, garbled, given twice or without a swept Rc is refused" -body {
    set result {}
    foreach {from to} {
        "from 1.8 MOhm" "from l.8 MOhm"
        "sized 4.5 MOhm" "sized 4.5 kOhm"
        "1.8 MOhm (least swept)" "no swept Rc"
        "# held level at or above 4.975 V at every corner up to 9.456 MOhm (greatest swept)\n" ""
        "# bounds of the equations: 3.6" "# bounds of the equations: 3.6 to 9.456 MOhm, sized 4.5 MOhm\n# bounds of the equations: 3.6"
    } {
        set folder [fresh review-r19-garbled]
        set path [reviewtest::write $folder rc_sweep.tsv [reviewtest::changed $reviewtest::sweep $from $to]]
        catch {reviewtest::sweep_header $path} message
        lappend result [string map [list $path FILE] $message]
    }
    set path [file join $folder none.tsv]
    lappend result [catch {reviewtest::sweep_header $path} message] [string map [list $path FILE] $message]
    join $result \n
} -result {FILE:3: unreadable line: # re-arm stress within 1.55 V at every corner from l.8 MOhm (least swept)
FILE:2: unreadable line: # bounds of the equations: 3.6 to 9.456 MOhm, sized 4.5 kOhm
FILE:3: unreadable line: # re-arm stress within 1.55 V at every corner from no swept Rc
FILE: no line '# held level at or above'
FILE:3: 'bounds of the equations:' is given twice
1
cannot read FILE}

test review-r19-report "a report whose Rc is a rounding away agrees, one just past it or off budget differs, a garbled or missing row is refused" -body {
    set folder [fresh review-r19-report]
    set header [reviewtest::sweep_header [reviewtest::write $folder rc_sweep.tsv $reviewtest::sweep]]
    set budgets {stress 1.55 held 4.975}
    set result {}
    foreach {from to} {"4.5 MOhm" "4.501 MOhm" "4.5 MOhm" "4.502 MOhm" "to 9.46" "to 9.47"} {
        set report [reviewtest::write $folder report.rst [reviewtest::changed $reviewtest::report $from $to]]
        lappend result [reviewtest::belongs $header [reviewtest::report_rc $report] $budgets]
    }
    set report [reviewtest::report_rc [reviewtest::write $folder report.rst $reviewtest::report]]
    lappend result [reviewtest::belongs $header $report {stress 1.5 held 4.975}]
    foreach {from to} {"4.5 MOhm (" "4.5 kOhm (" "charge resistor Rc" "charge resistor"} {
        set path [reviewtest::write $folder report.rst [reviewtest::changed $reviewtest::report $from $to]]
        catch {reviewtest::report_rc $path} message
        lappend result [string map [list $path FILE] $message]
    }
    join $result \n
} -result {same
differs: sized 4.5 MOhm in the sweep, 4.502 MOhm in the report
differs: greatest 9.456 MOhm in the sweep, 9.47 MOhm in the report
differs: stress 1.55 V in the sweep, 1.5 V in the sizing
FILE:11: unreadable size of Rc: - 4.5 kOhm (0.35 x 610.12 um), bounds 3.6 to 9.46 MOhm
FILE: 0 rows 'charge resistor Rc', where one is needed}

# R7 clamp mismatch
test review-r7-recorded "mean plus 3 sigma of the hold bench's stress at ss_cold is within stress_off and the sizing's stress budget, and the summary agrees with 40 seeds" -body {
    set table [reviewtest::montecarlo tests/cases/hold_montecarlo_ss_cold.tsv]
    set seeds [lsort -integer [dict keys [dict get $table seeds]]]
    list [llength $seeds] [lindex $seeds 0] [lindex $seeds end] \
        [lsort -unique [lmap name [dict get $table columns] {reviewtest::agree $table $name}]] \
        [reviewtest::judge $table stress_v [reviewtest::row_max signoff/stack_switch.limits.toml stress_off]] \
        [reviewtest::judge $table stress_v [dict get [reviewtest::budgets] stress]]
} -result {40 1 40 agree inside inside}

test review-r7-limit "a stress_off max just under the recorded mean plus 3 sigma is outside, one equal to it inside" -body {
    set path tests/cases/hold_montecarlo_ss_cold.tsv
    set table [reviewtest::montecarlo $path]
    set figure [lindex [dict get $table summary mean_plus_3sigma] [reviewtest::column $table stress_v]]
    set folder [fresh review-r7-limit]
    set result {}
    foreach max [list $figure [expr {$figure - 1e-4}]] {
        set limit [reviewtest::row_max [reviewtest::limits $folder $max] stress_off]
        lappend result [string map [list $figure FIGURE $limit LIMIT] [reviewtest::judge $table stress_v $limit]]
    }
    join $result \n
} -result {inside
outside: mean plus 3 sigma of stress_v FIGURE V above LIMIT V}

test review-r7-agree "a recorded mean a rounding away from the seeds agrees, one just past it and a doubled sigma disagree" -body {
    set path tests/cases/hold_montecarlo_ss_cold.tsv
    set table [reviewtest::montecarlo $path]
    set index [reviewtest::column $table stress_v]
    lassign [::belstack::clamp::statistics [lmap {seed row} [dict get $table seeds] {lindex $row $index}]] mean sigma
    set folder [fresh review-r7-agree]
    set result {}
    foreach {row value} [list mean [format %.5g [expr {$mean + 0.5e-4}]] mean [format %.5g [expr {$mean + 1.5e-4}]] \
            sigma [format %.5g [expr {2 * $sigma}]]] {
        set copy [reviewtest::montecarlo [reviewtest::edited $folder $path $row [expr {$index + 1}] $value]]
        lappend result [lindex [reviewtest::agree $copy stress_v] 0]
    }
    set result
} -result {agree disagree: disagree:}

test review-r7-garbled "a garbled value, a short row, a missing summary row or column, a doubled or late seed is refused" -body {
    set path tests/cases/hold_montecarlo_ss_cold.tsv
    set folder [fresh review-r7-garbled]
    set result {}
    foreach {row column value} {12 1 1.35x6 7 2 nan sigma "" "" 3 9 ""} {
        catch {reviewtest::montecarlo [reviewtest::edited $folder $path $row $column $value]} message
        lappend result [regsub {^.*:[0-9]+: } [string map [list [file join $folder [file tail $path]] FILE] $message] ""]
    }
    set text [join [reviewtest::lines $path] \n]\n
    foreach {from to} [list "\nsigma\t" "\n41\t" "\n39\t" "\n40\t" "\tstress_v\t" "\tstress_all_v\t"] {
        set copy [reviewtest::write $folder copy.tsv [reviewtest::changed $text $from $to]]
        set failed [catch {
            set table [reviewtest::montecarlo $copy]
            reviewtest::agree $table stress_v
        } message]
        lappend result $failed[regsub {^.*:[0-9]+: } [string map [list $copy FILE] $message] ""]
    }
    lappend result [catch {reviewtest::row_max [reviewtest::write $folder garbled.toml "\[\[spec\]\]\nname = stress_off\n"] stress_off}]
    set copy [file join $folder none.tsv]
    lappend result [catch {reviewtest::montecarlo $copy} message][string map [list $copy FILE] $message]
    set copy [reviewtest::write $folder other.toml "\[\[spec\]\]\nname = \"hold_level\"\nmin = 4.95\n"]
    lappend result [catch {reviewtest::row_max $copy stress_off} message][string map [list $copy FILE] $message]
    join $result \n
} -result {'1.35x6' is not a number
'nan' is not a number
FILE: no sigma row
9 fields under a header of 10
1seed 41 follows the summary rows
1seed 40 is given twice
1no column stress_v
1
1cannot read FILE
1FILE: 0 rows stress_off, where one is needed}

# simulation hazards
test review-supply-diode "on the block as sized at c9e3b2c a 4 um2 supply diode with the kit's series resistance holds out near 2.94 V at tt, with rs_int=0 within a millivolt of 5.0 V" -body {
    set recorded tests/cases/stack_switch_c9e3b2c.spice
    lassign [::belstack::ngspice::run [list [reviewtest::diode_deck kit "" $recorded] [reviewtest::diode_deck zero rs_int=0 $recorded]]] kit zero
    set kit [reviewtest::out $kit]
    set zero [reviewtest::out $zero]
    list [expr {[near $kit 2.94 0.25] ? "near 2.94" : "out at $kit"}] [expr {abs($zero - 5.0) < 1e-3 ? "within" : "out at $zero"}]
} -result {{near 2.94} within}

test review-supply-diode-now "on the block as now sized a pd2nw supply diode with the kit's series resistance leaves no operating point, with rs_int=0 and as drawn with pnp units out is within a millivolt of 5.0 V" -body {
    set failed [catch {::belstack::ngspice::run [list [reviewtest::diode_deck kit_now ""]]} message]
    lassign [::belstack::ngspice::run [list [reviewtest::diode_deck zero_now rs_int=0] \
        [reviewtest::diode_deck drawn_now "" netlist/stack_switch.spice 0]]] zero drawn
    set result [list $failed [string match "*gmin stepping failed*" $message]]
    foreach log [list $zero $drawn] {
        set out [reviewtest::out $log]
        lappend result [expr {abs($out - 5.0) < 1e-3 ? "within" : "out at $out"}]
    }
    set result
} -result {1 1 within within}

test review-supply-diode-garbled "a block without its supply diode and a log without a number for out are refused" -body {
    set folder [fresh review-supply-diode-garbled]
    set netlist [reviewtest::write $folder block.spice [regsub -all -line {^xds .*\n} [join [reviewtest::lines netlist/stack_switch.spice] \n]\n ""]]
    catch {reviewtest::diode_deck none "" $netlist} message
    list [string map [list $netlist FILE] $message] \
        [catch {reviewtest::out "v(out) = nan\n"} message] $message [catch {reviewtest::out "op done\n"}]
} -result {{FILE: 0 supply diodes, where one is needed} 1 {no v(out) in the log} 1}

# R37 and R36 on the recorded decks
namespace eval reviewtest {
    proc recorded {path} {
        set f [open $path]
        set text [string map [list PDK_ROOT $::env(PDK_ROOT)] [read $f]]
        close $f
        return $text
    }

    proc last {log name} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![::belstack::units::number $value]} {
            error "no $name in the log"
        }
        return $value
    }
}

test review-extracted-diode-rounding "on the core as extracted at a3a471b the supply diode's series conductance of 16/600e-12 S rounds away out's own conductances, so out sits near 1.12 V at tt, and the same diode with a series resistance a billion times larger, still far below a milliohm, holds out within a millivolt of 5.0 V" -body {
    set text [reviewtest::recorded tests/cases/op_tt_extracted_a3a471b.sp]
    set line {X28 out hv sky130_fd_pr__diode_pd2nw_05v5 perim=16 area=16}
    if {[string first $line $text] < 0} { error "the recorded deck has no supply diode X28" }
    set decks {}
    foreach {name extra} {kit "" larger " rs_int=600e-3"} {
        lappend decks [::belstack::ngspice::deck [fresh review-rounding-$name] [string map [list $line $line$extra] $text] $::belstack::confirm::init]
    }
    lassign [::belstack::ngspice::run $decks] kit larger
    set kit [reviewtest::out $kit]
    set larger [reviewtest::out $larger]
    list [expr {abs($kit - 1.12) < 0.05 ? "near 1.12" : "out at $kit"}] [expr {abs($larger - 5.0) < 1e-3 ? "within" : "out at $larger"}]
} -result {{near 1.12} within}

test review-sidewall-stop "the recorded hold bench at fs stops about 0.19 us after hv reaches zero with d1 on fc times php of one pw2dn card, 0.2674 V, and runs to its end with the bottom-wall and sidewall cards" -body {
    set text [reviewtest::recorded tests/cases/hold_fs_5v35_a3a471b.sp]
    if {![regexp -line {^tran \S+ \S+ .*$} $text tran]} { error "the recorded deck has no tran line" }
    set probe "$tran\nlet stop = time\[length(time)-1\]\nlet d1 = v(xdut.d1)\[length(time)-1\]\necho \"stop = \$&stop\"\necho \"d1 = \$&d1\""
    set one [string map [list $tran $probe] $text]
    set count [regsub -all -line {^dpw(\d) (\S+) hv pw2dn_junction (.*)$} $one \
        "dpw\\1 \\2 hv pw2dn_junction_bottom \\3\ndsw\\1 \\2 hv pw2dn_junction_sidewall \\3" two]
    set start [string first ".model pw2dn_junction d" $two]
    set end [string first ".control" $two]
    if {$count != 4 || $start < 0} { error "the recorded deck has $count p-well junctions and [expr {$start < 0 ? "no" : "a"}] card" }
    set two "[string range $two 0 $start-1][::belstack::benches::card sky130]\n[string range $two $end end]"
    set first [::belstack::ngspice::deck [fresh review-sidewall-one] $one $::belstack::confirm::init]
    set failed [catch {::belstack::ngspice::run [list $first]} message]
    set log [file rootname $first].log
    set f [open $log]
    set log [read $f]
    close $f
    lassign [::belstack::ngspice::run [list [::belstack::ngspice::deck [fresh review-sidewall-two] $two $::belstack::confirm::init]]] split
    list $failed [string match "*Timestep too small*" $message] \
        [expr {abs([reviewtest::last $log stop] - 110.04e-6) < 0.02e-6}] [expr {abs([reviewtest::last $log d1] - 0.2674) < 1e-3}] \
        [regexp -line {^error: the transient stopped before its end} $log] [regexp -all -line {^error:} $split] \
        [expr {[reviewtest::last $split stress_v] < 1.8}]
} -result {1 1 1 1 1 0 1}
