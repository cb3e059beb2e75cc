package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# options
set usage "usage: tclsh tests/all.tcl ?--dir FOLDER? ?--misses FILE? ?--pending FILE? ?PATTERN?"
set names [dict create --dir tests --misses tests/misses.tsv --pending signoff/pending]
set paths {}
dict for {option name} $names { dict set paths $option [file join $root $name] }
set pattern *
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {[dict exists $names $word] && [llength $argv]} {
        set argv [lassign $argv value]
        dict set names $word $value
        dict set paths $word [file normalize $value]
    } elseif {[string match -* $word] || [llength $argv]} {
        puts $usage
        exit 1
    } else {
        set pattern $word
    }
}
set listfile [dict get $names --misses]
set pendingfile [dict get $names --pending]

cd $root
set auto_path [linsert $auto_path 0 $root]
package require belstack

configure -verbose {body error} -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]
source [file join $root tests helpers.tcl]

namespace eval listing {
    variable listed {}
    variable defined {}
    variable misses 0
    variable surprises 0
}

proc listing::finish {passed failed} {
    variable misses
    puts "$misses listed [expr {$misses == 1 ? "miss" : "misses"}]"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

proc listing::refuse {message} {
    puts $message
    finish 0 1
}

# rows of the pending file
if {[catch {open [dict get $paths --pending]} channel]} { listing::refuse "cannot read the pending file $pendingfile: $channel" }
set rows {}
foreach line [split [read $channel] \n] {
    if {[regexp {^[^#\s]\S*} $line row]} { dict set rows $row 1 }
}
close $channel

# list of misses
if {[catch {open [dict get $paths --misses]} channel]} { listing::refuse "cannot read the list of misses $listfile: $channel" }
set number 0
foreach line [split [read $channel] \n] {
    incr number
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set fields [split $line \t]
    if {[llength $fields] != 2 || ![regexp {^\S+$} [lindex $fields 0]] || ![regexp {^\S+$} [lindex $fields 1]]} {
        listing::refuse "$listfile line $number: not CASE<tab>ROW: '$line'"
    }
    lassign $fields case row
    if {[dict exists $listing::listed $case]} { listing::refuse "$listfile line $number: $case is listed twice" }
    if {![dict exists $rows $row]} { listing::refuse "$listfile line $number: no row $row in $pendingfile" }
    dict set listing::listed $case $row
}
close $channel
set listing::files [list $pendingfile $listfile]
set listing::whole [expr {$pattern eq "*"}]

# outcome of each listed case
rename test listing::test
proc test {name args} {
    set failed $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)
    uplevel 1 [list ::listing::test $name {*}$args]
    ::listing::judge $name $failed $passed
}

proc listing::judge {name failed passed} {
    variable listed
    variable defined
    variable misses
    variable surprises
    variable files
    if {![dict exists $listed $name]} { return }
    dict set defined $name 1
    set row [dict get $listed $name]
    if {$::tcltest::numTests(Failed) > $failed} {
        puts "listed miss: $name ($row)"
        incr misses
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        lassign $files pendingfile listfile
        puts "listed case $name passed: drop $row from $pendingfile and $name from $listfile"
        incr surprises
    }
}

foreach file [lsort [glob [file join [dict get $paths --dir] $pattern.test]]] {
    source $file
}

# with a pattern, a listed case whose test was never defined is not judged
set listing::absent 0
if {$listing::whole} {
    dict for {case row} $listing::listed {
        if {![dict exists $listing::defined $case]} {
            puts "listed case $case did not run: no test of that name ($row)"
            incr listing::absent
        }
    }
}

# a skipped test is counted as failed, since nothing here may be skipped
set passed [expr {$::tcltest::numTests(Passed) - $listing::surprises}]
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped) - $listing::misses + $listing::surprises + $listing::absent}]
listing::finish $passed $failed
