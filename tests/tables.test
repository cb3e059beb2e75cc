# committed device tables against direct ngspice runs at single points, and the sweep's parser

namespace eval tablestest {
    variable library [::belstack::kit::library sky130]

    # one device at one bias: terminal currents at the point and 1 mV either side for gm and gds,
    # and charges from 10 mV ramps of gate, drain and source in 1 ns for the capacitances
    proc deck {process temp device l wf vds vgs} {
        variable library
        set sign [expr {[string match p* $device] ? -1 : 1}]
        set cell sky130_fd_pr__$device
        set area [expr {$wf * 0.29}]
        set perimeter [expr {2 * ($wf + 0.29)}]
        set geometry "l=$l w=$wf ad=$area as=$area pd=$perimeter ps=$perimeter"
        set g [expr {$sign * $vgs}]
        set d [expr {$sign * $vds}]
        set step [expr {$sign * 0.001}]
        set ramp [expr {$sign * 0.01}]
        set text "* direct check of one table entry\n.lib \"$library\" $process\n.temp $temp\n"
        append text ".option gmin=1e-21 abstol=1e-20\n"
        set down [expr {-$step}]
        foreach {name dg dd} [list op 0 0 gup $step 0 gdown $down 0 dup 0 $step ddown 0 $down] {
            append text "vg$name g$name 0 [expr {$g + $dg}]\nvd$name d$name 0 [expr {$d + $dd}]\n"
            append text "x$name d$name g$name 0 0 $cell $geometry\n"
        }
        set pwl [list 0 0 1n 0 2n $ramp 4n $ramp]
        foreach {name terminal} {rg g rd d rs s} {
            foreach t {g d s b} {
                set level [dict get [list g $g d $d s 0 b 0] $t]
                if {$t eq $terminal} {
                    append text "v$name$t $name$t 0 pwl([join [lmap {time value} $pwl {list $time [expr {$level + $value}]}]])\n"
                } else {
                    append text "v$name$t $name$t 0 $level\n"
                }
            }
            append text "x$name ${name}d ${name}g ${name}s ${name}b $cell $geometry\n"
        }
        append text ".control\nop\n"
        append text "print i(vdop) i(vdgup) i(vdgdown) i(vddup) i(vdddown) @m.xop.m$cell\[vth\]\n"
        append text "option abstol=1e-12\ntran 5p 4n\n"
        foreach {name terminal} {rg g rd g rd b rs g} {
            set current i(v$name$terminal)
            append text "meas tran q$name$terminal integ $current from=1n to=2n\n"
            append text "meas tran before$name$terminal find $current at=0.5n\n"
            append text "meas tran after$name$terminal find $current at=3n\n"
        }
        append text ".endc\n.end\n"
        return $text
    }

    # the direct runs, all at once on first use: name process temp device l wf vds vgs
    variable cases {
        nfet_narrow tt 27 nfet_01v8 0.15 0.42 1.25 0.9
        nfet_wide tt 27 nfet_01v8 0.15 7 1.25 0.9
        pfet tt 27 pfet_01v8 0.15 1 1.25 0.9
        ioff_narrow ff 125 nfet_01v8 0.15 0.42 1.25 0
        ioff_wide ff 125 nfet_01v8 0.15 7 1.25 0
    }

    proc direct {name} {
        variable cases
        variable results
        if {![info exists results]} {
            set decks {}
            foreach {case process temp device l wf vds vgs} $cases {
                lappend decks [::belstack::ngspice::deck [fresh direct-$case] [deck $process $temp $device $l $wf $vds $vgs]]
            }
            foreach {case process temp device l wf vds vgs} $cases log [::belstack::ngspice::run $decks] {
                set values {}
                foreach line [split $log \n] {
                    if {[regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> key value] && [::belstack::units::number $value]} {
                        dict set values [string tolower $key] $value
                    }
                }
                dict set results $case [quantities $values $device $wf]
            }
        }
        dict get $results $name
    }

    # table quantities from the direct run; currents flow out of the device into the sources
    proc quantities {values device wf} {
        set sign [expr {[string match p* $device] ? -1 : 1}]
        set id [expr {-$sign * [dict get $values i(vdop)]}]
        set gm [expr {-$sign * ([dict get $values i(vdgup)] - [dict get $values i(vdgdown)]) / 0.002}]
        set gds [expr {-$sign * ([dict get $values i(vddup)] - [dict get $values i(vdddown)]) / 0.002}]
        set ramp [expr {$sign * 0.01}]
        # charge moved by the ramp, less the DC current that flows during it
        foreach key {rgg rdg rdb rsg} {
            set q($key) [expr {[dict get $values q$key] - 0.5e-9 * ([dict get $values before$key] + [dict get $values after$key])}]
        }
        dict create \
            id_w [expr {$id / $wf}] \
            gm_id [expr {$gm / $id}] \
            gds_id [expr {$gds / $id}] \
            vth [dict get $values @m.xop.msky130_fd_pr__${device}\[vth\]] \
            cgg_w [expr {-$q(rgg) / $ramp / $wf}] \
            cgd_w [expr {$q(rdg) / $ramp / $wf}] \
            cdb_w [expr {$q(rdb) / $ramp / $wf}] \
            cgs_w [expr {$q(rsg) / $ramp / $wf}]
    }
}

test tables-committed "the committed tables cover both devices at every process and temperature of the spec" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set missing {}
    foreach device $::belstack::tables::devices {
        foreach corner [dict get $spec corners] {
            set path data/gmid/[::belstack::tables::name $device $corner].tsv
            set t [::belstack::table::load $path]
            if {[dict get $t device] ne $device} { lappend missing $path }
            dict for {axis values} $::belstack::tables::grid {
                if {[llength [dict get $t axes $axis]] != [llength $values] ||
                    [lmap a [dict get $t axes $axis] b $values {expr {$a == $b}}] ni [list [lrepeat [llength $values] 1]]} {
                    lappend missing "$path $axis"
                }
            }
        }
    }
    list [llength [glob data/gmid/*.tsv]] $missing
} -result {14 {}}

foreach {case process temp device l wf vds vgs} [lrange $tablestest::cases 0 23] {
    test tables-direct-$case "every quantity of $device at $process, l $l, wf $wf, vds $vds, vgs $vgs against a direct run" -body {
        set t [::belstack::table::load data/gmid/${device}_${process}_$temp.tsv]
        set direct [tablestest::direct $case]
        set point [list l $l wf $wf vds $vds vgs $vgs]
        set result {}
        foreach {quantity tolerance} {id_w 0.01 gm_id 0.01 gds_id 0.02 vth 0.005 cgg_w 0.02 cgs_w 0.02 cgd_w 0.02 cdb_w 0.02} {
            set table [::belstack::table::lookup $t $quantity $point]
            if {![near $table [dict get $direct $quantity] $tolerance]} {
                lappend result "$quantity: table $table, direct [dict get $direct $quantity]"
            }
        }
        set result
    } -result {}
}

foreach wf {0.42 7} case {ioff_narrow ioff_wide} {
    test tables-direct-$case "the off-current of a $wf um finger at 125 C against a direct run" -body {
        set t [::belstack::table::load data/gmid/nfet_01v8_ff_125.tsv]
        set table [::belstack::table::lookup $t ioff [list l 0.15 wf $wf vds 1.25]]
        set direct [dict get [tablestest::direct $case] id_w]
        expr {[near $table $direct 0.01] ? "" : "table $table, direct $direct"}
    } -result {}
}
