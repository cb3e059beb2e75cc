# the sweep from deck to rows on a small grid, and damaged run output that must be refused

namespace eval sweeptest {
    variable small {l {0.15 0.5} wf {0.42 7} vds {0.05 1.25} vgs {0 0.1 0.2}}
    variable tt {name tt process tt vdd 1.80 temp 27 res typical cap typical}

    # runs the small grid once for each device and keeps the folders
    proc run {device} {
        variable small
        variable tt
        variable done
        if {[info exists done($device)]} { return $done($device) }
        set saved $::belstack::tables::grid
        set ::belstack::tables::grid $small
        set folder [fresh sweep-$device]
        set deck [::belstack::ngspice::deck $folder [::belstack::tables::deck sky130 $device $tt]]
        set log [lindex [::belstack::ngspice::run [list $deck]] 0]
        set rows [::belstack::tables::rows $device $folder $log]
        set ::belstack::tables::grid $saved
        set done($device) [list $folder $log $rows]
    }

    proc rows {device folder log} {
        variable small
        set saved $::belstack::tables::grid
        set ::belstack::tables::grid $small
        set failed [catch {::belstack::tables::rows $device $folder $log} result]
        set ::belstack::tables::grid $saved
        list $failed $result
    }

    # a copy of the run folder with dc.txt edited
    proc damaged {device edit} {
        lassign [run $device] folder log
        set copy [fresh sweep-damaged]
        set f [open [file join $folder dc.txt]]
        set lines [split [read $f] \n]
        close $f
        set f [open [file join $copy dc.txt] w]
        puts -nonewline $f [join [{*}$edit $lines] \n]
        close $f
        return $copy
    }
}

foreach device {nfet_01v8 pfet_01v8} {
    test sweep-small-$device "a small sweep of $device gives the committed table's values at the same points" -body {
        lassign [sweeptest::run $device] folder log rows
        set t [::belstack::table::load data/gmid/${device}_tt_27.tsv]
        set result {}
        foreach row $rows {
            lassign $row l wf vds vgs
            foreach quantity [dict keys $::belstack::table::columns] value [lrange $row 4 end] {
                set scale [dict get $::belstack::table::columns $quantity]
                set table [::belstack::table::lookup $t $quantity [list l $l wf $wf vds $vds vgs $vgs]]
                if {![near $table [expr {$scale * $value}] 0.002]} {
                    lappend result "$quantity at $l $wf $vds $vgs: $value against $table"
                }
            }
        }
        list [llength $rows] $result
    } -result {24 {}}
}

test sweep-dc-short "a dc.txt with a line missing is refused" -body {
    set copy [sweeptest::damaged nfet_01v8 {apply {lines {lreplace $lines 5 5}}}]
    lassign [sweeptest::rows nfet_01v8 $copy [lindex [sweeptest::run nfet_01v8] 1]] failed message
    list $failed [string match "*lines where 2 blocks of 3 are due*" $message]
} -result {1 1}

test sweep-dc-garbled "a dc.txt with a value that is not a number is refused" -body {
    set copy [sweeptest::damaged nfet_01v8 {apply {lines {lreplace $lines 2 2 [regsub {\S+\s*$} [lindex $lines 2] 1.2.3]}}}]
    lassign [sweeptest::rows nfet_01v8 $copy [lindex [sweeptest::run nfet_01v8] 1]] failed message
    list $failed [string match "*'1.2.3' is not a number*" $message]
} -result {1 1}

test sweep-dc-reversed "a drain current that flows the wrong way is refused" -body {
    set copy [sweeptest::damaged nfet_01v8 {apply {lines {lreplace $lines 3 3 [regsub {^(\s*\S+\s+)-} [lindex $lines 3] {\1}]}}}]
    lassign [sweeptest::rows nfet_01v8 $copy [lindex [sweeptest::run nfet_01v8] 1]] failed message
    list $failed [string match "*flows the wrong way*" $message]
} -result {1 1}

test sweep-floor "a drain current within the noise is written as the floor, one above it as it is" -body {
    # rows 1 and 2 of the first block are l 0.15, wf 0.42, vds 0.05 at vgs 0 and 0.1
    set copy [sweeptest::damaged nfet_01v8 {apply {lines {
        set lines [lreplace $lines 1 1 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 1] {\1 5e-18}]]
        lreplace $lines 2 2 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 2] {\1-3e-17}]
    }}}]
    lassign [sweeptest::rows nfet_01v8 $copy [lindex [sweeptest::run nfet_01v8] 1]] failed rows
    list $failed [lindex $rows 0 4] [lindex $rows 1 4]
} -result {0 2.381e-11 7.143e-11}

test sweep-dc-missing "a run without dc.txt is refused" -body {
    lassign [sweeptest::rows nfet_01v8 [fresh sweep-empty] [lindex [sweeptest::run nfet_01v8] 1]] failed message
    set failed
} -result 1

test sweep-log-short "a log that lacks one small-signal value is refused" -body {
    lassign [sweeptest::run nfet_01v8] folder log
    set first [string first "imag(i(v2dg))" $log]
    set end [string first \n $log $first]
    set cut [string replace $log $first $end]
    lassign [sweeptest::rows nfet_01v8 $folder $cut] failed message
    list $failed [string match "*lacks small-signal values*group 2*" $message]
} -result {1 1}

test sweep-log-garbled "a log line with an unreadable value is refused" -body {
    lassign [sweeptest::run nfet_01v8] folder log
    set cut [regsub {(imag\(i\(v3sg\)\) = )\S+} $log {\1nan}]
    lassign [sweeptest::rows nfet_01v8 $folder $cut] failed message
    list $failed [string match "*unreadable log line*" $message]
} -result {1 1}

test sweep-outside-bins "a finger outside the kit's bins is refused before any run" -body {
    set saved $::belstack::tables::grid
    set ::belstack::tables::grid {l {0.1 0.5} wf {0.42 7} vds {0.05 1.25} vgs {0 0.1}}
    set failed [catch {::belstack::tables::deck sky130 nfet_01v8 $sweeptest::tt} message]
    set ::belstack::tables::grid $saved
    list $failed $message
} -result {1 {tables: nfet_01v8 with l 0.1 um and finger 0.42 um lies outside the kit's bins}}

test sweep-binrange-orders "the bin range is the least minimum and the greatest maximum, in either order of the bins" -body {
    set path [file join [fresh binrange] models.spice]
    set f [open $path w]
    puts $f ".subckt up d g s b\n.model up.1 nmos\n+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7\n+ wmax = 7E-6"
    puts $f ".model up.2 nmos\n+ lmin = 1E-6 lmax = 2E-5 wmin = 7E-6\n+ wmax = 1E-3\n.ends"
    puts $f ".subckt down d g s b\n.model down.1 nmos\n+ lmin = 1E-6 lmax = 2E-5 wmin = 7E-6\n+ wmax = 1E-3"
    puts $f ".model down.2 nmos\n+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7\n+ wmax = 7E-6\n.ends"
    puts $f ".subckt bad d g s b\n.model bad.1 nmos\n+ lmin = 1.5E-7 lmax = x wmin = 4.2E-7\n+ wmax = 7E-6\n.ends"
    close $f
    list [::belstack::kit::binrange $path up] [::belstack::kit::binrange $path down] \
        [catch {::belstack::kit::binrange $path bad} message] $message \
        [catch {::belstack::kit::binrange $path none} message] $message
} -match glob -result {{lmin 0.15 lmax 20.0 wmin 0.42 wmax 1000.0} {lmin 0.15 lmax 20.0 wmin 0.42 wmax 1000.0} 1 {*lmax = x in the bins of bad is not a number} 1 {*has no subcircuit none}}

test sweep-bins "the kit's bins of both devices are read from its model file" -body {
    list [::belstack::kit::bins sky130 nfet_01v8] [::belstack::kit::bins sky130 pfet_01v8]
} -result {{lmin 0.15 lmax 20.2 wmin 0.42 wmax 1010.0} {lmin 0.15 lmax 20.2 wmin 0.42 wmax 1010.0}}
