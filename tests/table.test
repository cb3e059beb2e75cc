# table lookup on a small table made here from known functions, and damaged tables

namespace eval tabletest {
    variable axes {l {0.15 0.5 1} wf {0.42 7} vds {0.05 2} vgs {0 1 2}}

    # log(id_w) and every other column are linear in each axis, so interpolation is exact
    proc expected {column l wf vds vgs} {
        switch -- $column {
            id_w { expr {exp(-9.0 + 0.5 * $l - 0.1 * $wf + 0.2 * $vds + 6.0 * $vgs)} }
            default { expr {0.1 + 0.2 * $l + 0.01 * $wf + 0.05 * $vds + 0.3 * $vgs + [string length $column]} }
        }
    }

    proc write {path {edit {}}} {
        variable axes
        set lines {"# device nfet_01v8" "# process tt" "# temp 27"}
        set columns [dict keys $::belstack::table::columns]
        lappend lines [join [concat {l wf vds vgs} $columns] \t]
        foreach l [dict get $axes l] {
            foreach wf [dict get $axes wf] {
                foreach vds [dict get $axes vds] {
                    foreach vgs [dict get $axes vgs] {
                        set row [list $l $wf $vds $vgs]
                        foreach column $columns {
                            lappend row [format %.12g [expected $column $l $wf $vds $vgs]]
                        }
                        lappend lines [join $row \t]
                    }
                }
            }
        }
        if {$edit ne ""} { set lines [{*}$edit $lines] }
        set f [open $path w]
        puts $f [join $lines \n]
        close $f
        return $path
    }

    proc table {} {
        ::belstack::table::load [write [file join [fresh table] small.tsv]]
    }
}

test table-grid-point "a grid point returns its row, in SI units" -body {
    set t [tabletest::table]
    list [near [::belstack::table::lookup $t id_w {l 0.5 wf 7 vds 2 vgs 1}] \
              [expr {1e-6 * [tabletest::expected id_w 0.5 7 2 1]}] 1e-9] \
         [near [::belstack::table::lookup $t cgg_w {l 0.5 wf 7 vds 2 vgs 1}] \
              [expr {1e-15 * [tabletest::expected cgg_w 0.5 7 2 1]}] 1e-9]
} -result {1 1}

test table-between "between grid points, id_w is interpolated in log and the rest linearly" -body {
    set t [tabletest::table]
    set point {l 0.3 wf 2.5 vds 1.1 vgs 1.37}
    set result {}
    foreach column [dict keys $::belstack::table::columns] {
        set scale [dict get $::belstack::table::columns $column]
        lappend result [near [::belstack::table::lookup $t $column $point] \
            [expr {$scale * [tabletest::expected $column 0.3 2.5 1.1 1.37]}] 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test table-ioff "ioff is id_w at vgs = 0" -body {
    set t [tabletest::table]
    expr {[::belstack::table::lookup $t ioff {l 0.7 wf 3 vds 1.25}] ==
          [::belstack::table::lookup $t id_w {l 0.7 wf 3 vds 1.25 vgs 0}]}
} -result 1

test table-edges "a point exactly on each edge is inside the table" -body {
    set t [tabletest::table]
    set point {l 0.5 wf 1 vds 1 vgs 1}
    set count 0
    foreach {axis low high} {l 0.15 1 wf 0.42 7 vds 0.05 2 vgs 0 2} {
        foreach edge [list $low $high] {
            set at $point
            dict set at $axis $edge
            ::belstack::table::lookup $t vth $at
            incr count
        }
    }
    set count
} -result 8

foreach {axis value} {l 0.149999 l 1.000001 wf 0.419999 wf 7.000001 vds 0.049999 vds 2.000001 vgs -0.000001 vgs 2.000001} {
    test table-past-$axis-$value "just past the edge, $axis = $value is refused, naming $axis" -body {
        set t [tabletest::table]
        set point {l 0.5 wf 1 vds 1 vgs 1}
        dict set point $axis $value
        list [catch {::belstack::table::lookup $t gm_id $point} message] \
            [string match "*: $axis = $value is outside the axis*" $message]
    } -result {1 1}
}

test table-not-a-number "a point that is not a number is refused, naming the axis" -body {
    set t [tabletest::table]
    set result {}
    foreach value {NaN abc {}} {
        lappend result [catch {::belstack::table::lookup $t vth [list l 0.5 wf 1 vds $value vgs 1]} message] \
            [string match "*: vds = $value is outside the axis*" $message]
    }
    set result
} -result {1 1 1 1 1 1}

test table-unknown-quantity "an unknown quantity is refused" -body {
    set t [tabletest::table]
    list [catch {::belstack::table::lookup $t gmid {l 0.5 wf 1 vds 1 vgs 1}} message] $message
} -match glob -result {1 {table lookup: no quantity gmid*}}

test table-missing-axis "a point without vgs is refused for all but ioff" -body {
    set t [tabletest::table]
    list [catch {::belstack::table::lookup $t gm_id {l 0.5 wf 1 vds 1}} message] $message
} -result {1 {table lookup: no value for vgs}}

proc tabletest::drop {index lines} { lreplace $lines $index $index }
proc tabletest::swap {lines} { lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10] }
proc tabletest::garble {lines} { lreplace $lines 7 7 [join [lreplace [split [lindex $lines 7] \t] 5 5 1.2.3] \t] }
proc tabletest::header {lines} { lreplace $lines 3 3 [string map {gds_id gdsid} [lindex $lines 3]] }
proc tabletest::short {lines} { lreplace $lines 9 9 [join [lrange [split [lindex $lines 9] \t] 0 end-1] \t] }

foreach {case edit message} {
    missing-row {tabletest::drop 20} {*rows where the axes give*}
    out-of-order tabletest::swap {*out of order*}
    not-a-number tabletest::garble {*is not a number*}
    wrong-header tabletest::header {*the columns are not*}
    short-row tabletest::short {*fields where 12 are due*}
    no-device {tabletest::drop 0} {*no '# device' line*}
} {
    test table-damaged-$case "a damaged table ($case) does not load" -body {
        set path [tabletest::write [file join [fresh table-$case] damaged.tsv] $edit]
        list [catch {::belstack::table::load $path} result] [string match $message $result]
    } -result {1 1}
}

test table-missing-file "a table that does not exist does not load" -body {
    list [catch {::belstack::table::load tests/cases/no_such.tsv} message] $message
} -result {1 {table tests/cases/no_such.tsv: cannot be read}}
