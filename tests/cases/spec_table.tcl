set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set auto_path [linsert $auto_path 0 $root]
package require belstack

set supplies {2.5 3.3 5.0 6.5 8.0}
set loads {0.5 2 10}
set folder [file join tests cases table]
set out [file join tests cases spec_table.tsv]
set usage "usage: tclsh tests/cases/spec_table.tcl \[--specs\] \[--out PATH\] \[NAME ...\]"

proc name {hv load} {
    format table_%s_%s [string map {. v} [format %.1f $hv]] [string map {. p} [format %.1f $load]]
}

proc cell {text} {
    string map {\t " " \n " "} $text
}

# the gating row nearest its limit: a level by its share of the distance from its limit to hv, every
# other row by its share of its limit
proc binding {sizing} {
    set hv [dict get $sizing hv]
    set nearest ""
    foreach row [dict get $sizing confirm rows] {
        if {[dict get $row stretch]} continue
        set value [dict get $row value]
        set limit [dict get $row limit]
        set room [expr {[dict get $row bound] eq "max" ? ($limit - $value) / abs($limit) : ($value - $limit) / ($hv - $limit)}]
        if {$nearest eq "" || $room < [lindex $nearest 0]} { set nearest [list $room $row] }
    }
    if {$nearest eq ""} { error "spec_table: the sizing judges no gating row" }
    lindex $nearest 1
}

# one case sized, its outcome as a dict
proc outcome {name} {
    global folder
    set runs [file join build table $name]
    file delete -force $runs
    set spec [file join $folder $name.spec]
    set report [file join $runs report.rst]
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr -- tclsh bin/belstack size $spec --tables data/gmid --out $runs --report $report \
        --runs [file join $runs runs] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set seconds [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set result [dict create seconds $seconds depth "" fingers "" l "" passes "" row "" value "" limit "" corner "" note ""]
    if {!$status} {
        set sizing [::belstack::size::read [file join $runs stack_switch.tcl]]
        set row [binding $sizing]
        dict set result outcome sized
        dict set result depth [dict get $sizing depth]
        dict set result fingers [dict get $sizing device fingers]
        dict set result l [dict get $sizing device l]
        dict set result passes [dict get $sizing confirm passes]
        dict set result row [dict get $row name]
        dict set result value [format %.5g [dict get $row value]]
        dict set result limit "[dict get $row bound] [dict get $row limit] [dict get $row unit]"
        dict set result corner [dict get $row corner]
        set printed [lsearch -all -inline [split $output \n] {size: the * budget is missed*}]
        dict set result note [join $printed {; }]
    } elseif {[regexp {the budgets conflict: (.*)$} $output -> reason]} {
        dict set result outcome refused
        dict set result note $reason
    } elseif {[regexp {row\(s\) of the specification missed} $output]} {
        dict set result outcome missed
        dict set result note [join [lsearch -all -inline [split $output \n] {size: the row *}] {; }]
    } else {
        dict set result outcome failed
        dict set result note [lindex [split [string trim $output] \n] end]
    }
    return $result
}

# arguments
set only {}
set specs 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "--out"} {
        set out [lindex $argv [incr i]]
        if {$out eq ""} { puts stderr $usage; exit 1 }
    } elseif {$word eq "--specs"} {
        set specs 1
    } elseif {[regexp {^table_\w+$} $word]} {
        lappend only $word
    } else {
        puts stderr $usage
        exit 1
    }
}

# the specs, scaled from the locked limits file
set cases {}
foreach hv $supplies {
    foreach load $loads {
        set case [name $hv $load]
        dict set cases $case [list $hv $load]
        if {$specs} { exec tclsh tests/cases/scaled_spec.tcl $hv $load $case $folder }
    }
}
if {$specs} { exit 0 }
foreach case $only {
    if {![dict exists $cases $case]} { puts stderr "spec_table: no case $case"; exit 1 }
}

set lines {}
set columns {case hv_v load_pf fall_limit_ps leakage_limit_ua outcome sizing_s depth fingers l_um passes binding_row binding_value binding_limit binding_corner note}
dict for {case point} $cases {
    if {[llength $only] && $case ni $only} continue
    lassign $point hv load
    set rows [::belstack::size::rows [::belstack::spec::read [file join $folder $case.spec]]]
    set result [outcome $case]
    puts "spec_table: $case [dict get $result outcome] in [dict get $result seconds] s"
    lappend lines [join [list $case $hv $load [format %g [expr {[dict get $rows fall_time max] * 1e12}]] \
        [format %g [expr {[dict get $rows leakage max] * 1e6}]] [dict get $result outcome] [dict get $result seconds] \
        [dict get $result depth] [dict get $result fingers] [dict get $result l] [dict get $result passes] [dict get $result row] \
        [dict get $result value] [dict get $result limit] [dict get $result corner] [cell [dict get $result note]]] \t]
}

set command "tclsh tests/cases/spec_table.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]"
set f [open $out w]
puts $f "# generated by $command: each case of tests/cases/table/, written by tclsh tests/cases/spec_table.tcl --specs, sized by tclsh bin/belstack size SPEC --tables data/gmid --out build/table/NAME --report build/table/NAME/report.rst --runs build/table/NAME/runs, every corner run on the schematic"
puts $f "# binding_row is the gating row nearest its limit after the last pass; sizing_s is the time of belstack size on [::belstack::ngspice::workers] workers"
puts $f [join $columns \t]
foreach line $lines { puts $f $line }
close $f
puts "spec_table: wrote $out"
