# the hold and fire benches on a stand-in block of ideal sources, whose figures are known by hand

namespace eval benchtest {
    variable sizing {
        block stack_switch
        depth 4
        pwell {area 100 perim 40}
        rearm {simulated 2e-6}
        timing {clock 100e-9 long 8e-6}
        predicted {tt {fall_ps 100} ss_hot {fall_ps 150}}
    }
    variable card ".model pw2dn_junction d is=1e-18 cj=1e-16"
    variable supplies ".param vdd=1.8 vhv=5.0 cload=1e-12"

    # held levels: a quarter of hv across each device and every Vgs at zero
    variable levels {out 5.0 d1 1.25 d2 2.5 d3 3.75 g2 1.25 g3 2.5 g4 3.75}

    # instants of the hold bench, from the sizing and the bench settings
    proc times {} {
        variable sizing
        namespace upvar ::belstack::benches settle settle gap gap ramp ramp dwell dwell step step
        set rearm [dict get $sizing rearm simulated]
        set fire1 $settle
        set release1 [expr {$fire1 + [dict get $sizing timing clock]}]
        set fire2 [expr {$release1 + $rearm + $gap}]
        set release2 [expr {$fire2 + [dict get $sizing timing long]}]
        set fall [expr {$release2 + 1.5 * $rearm}]
        set rise [expr {$fall + $ramp + $dwell}]
        set stop [expr {$rise + $ramp + $rearm}]
        dict create fire1 $fire1 release1 $release1 fire2 $fire2 release2 $release2 \
            armed1 [expr {$release1 + $rearm}] armed2 [expr {$release2 + $rearm}] \
            fall $fall rise $rise stop $stop end [expr {$stop - $step}] ramp $ramp
    }

    proc at {name {offset 0}} {
        expr {[dict get [times] $name] + $offset}
    }

    # a triangle from LEVEL to VALUE at TIME and back
    proc peak {level time value {width 0.1e-6}} {
        list [expr {$time - $width}] $level $time $value [expr {$time + $width}] $level
    }

    # g1 follows the trigger and crosses a tenth of vdd exactly at each release
    proc trigger {} {
        set points {0 0}
        foreach {on off} {fire1 release1 fire2 release2} {
            lappend points [at $on] 0 [at $on 1e-9] 1.8 [at $off -0.9e-9] 1.8 [at $off 0.1e-9] 0
        }
        return $points
    }

    # hv as a fraction of its held value, at its corners
    proc supply {} {
        list 0 1 [at fall] 1 [at fall [at ramp]] 0 [at rise] 0 [at rise [at ramp]] 1
    }

    # hv as a fraction of its held value at TIME
    proc scale {time} {
        set previous {}
        foreach {corner factor} [supply] {
            if {$time <= $corner} {
                if {![llength $previous]} { return $factor }
                lassign $previous before value
                return [expr {$value + ($factor - $value) * ($time - $before) / ($corner - $before)}]
            }
            set previous [list $corner $factor]
        }
        return [lindex $previous 1]
    }

    # a triangle HEIGHT above the held wave of NODE at TIME, which may lie on a supply ramp
    proc lift {node time height {width 0.1e-6}} {
        variable levels
        set level [dict get $levels $node]
        set points {}
        foreach {offset extra} [list [expr {-$width}] 0 0 $height $width 0] {
            set instant [expr {$time + $offset}]
            lappend points $instant [expr {$level * [scale $instant] + $extra}]
        }
        return $points
    }

    # a node held at LEVEL that follows hv down and back up, with POINTS laid over it
    proc wave {level points} {
        set vertices {}
        foreach {time factor} [supply] {
            dict set vertices [format %.10g $time] [expr {$level * $factor}]
        }
        foreach {time value} $points {
            dict set vertices [format %.10g $time] $value
        }
        set sorted {}
        foreach time [lsort -real [dict keys $vertices]] {
            lappend sorted $time [dict get $vertices $time]
        }
        return $sorted
    }

    proc subcircuit {waves} {
        set lines [list ".subckt stack_switch hv out vdd vss fire"]
        dict for {node points} $waves {
            lappend lines "v$node $node vss pwl([join [lmap value $points {format %.10g $value}]])"
        }
        lappend lines ".ends stack_switch"
        join $lines \n
    }

    # the hold stand-in: POINTS per node over the held levels, nodes in WITHOUT left out
    proc standin {points {without {}}} {
        variable levels
        set waves [dict create g1 [concat [trigger] [expr {[dict exists $points g1] ? [dict get $points g1] : {}}]]]
        dict for {node level} $levels {
            set extra [expr {[dict exists $points $node] ? [dict get $points $node] : {}}]
            dict set waves $node [wave $level $extra]
        }
        subcircuit [dict remove $waves {*}$without]
    }

    # the bench with the supplies and the stand-in placed after its title line
    proc simulate {name bench standin} {
        variable supplies
        set lines [split $bench \n]
        set text [join [list [lindex $lines 0] $supplies $standin {*}[lrange $lines 1 end]] \n]
        set deck [::belstack::ngspice::deck [fresh $name] $text]
        figures [lindex [::belstack::ngspice::run [list $deck]] 0]
    }

    proc figures {log} {
        set result {}
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict set result $name $value
        }
        return $result
    }

    proc hold {name points {without {}}} {
        variable sizing
        variable card
        simulate $name [::belstack::benches::hold $sizing $card] [standin $points $without]
    }

    proc fire {name waves} {
        variable sizing
        variable card
        simulate $name [::belstack::benches::fire $sizing $card] [subcircuit $waves]
    }

    proc volts {figures name} {
        format %.3f [dict get $figures $name]
    }

    proc log {name} {
        set f [open [file join [::tcltest::temporaryDirectory] $name deck.log]]
        set text [read $f]
        close $f
        return $text
    }
}

test benches-stress-order "stress_v is the larger of Vds of M4 and Vgs of M2, in both orders" -body {
    set result {}
    foreach {drain gate} {1.70 1.75 1.75 1.70} {
        set figures [benchtest::hold stress-$drain-$gate [list \
            d3 [benchtest::peak 3.75 [benchtest::at release1 0.5e-6] [expr {5.0 - $drain}]] \
            g2 [benchtest::peak 1.25 [benchtest::at release1 1.3e-6] [expr {1.25 + $gate}]]]]
        lappend result [benchtest::volts $figures stress_v]
    }
    set result
} -result {1.750 1.750}

test benches-stress-on "a peak while the trigger is on does not count as stress" -body {
    set figures [benchtest::hold stress-on [list \
        d3 [concat [benchtest::peak 3.75 [benchtest::at fire1 50e-9] 2.5 20e-9] \
                   [benchtest::peak 3.75 [benchtest::at fire2 2.5e-6] 2.5]]]]
    benchtest::volts $figures stress_v
} -result 1.250

test benches-stress-past "a stress just past 1.8 V is printed as it is" -body {
    set figures [benchtest::hold stress-past [list \
        d3 [benchtest::peak 3.75 [benchtest::at release2 1e-6] 3.199]]]
    set value [dict get $figures stress_v]
    list $value [expr {abs($value - 1.801) <= 1e-4}]
} -result {1.801 1}

# one gate lifted above its source in each window, by a height that climbs from window to window
# (each lift just inside the window's start) and then falls (each lift just inside its end), so
# a window that reaches into its neighbour or stops short reads another height
test benches-stress-windows "stress of each window is the lift placed in it, with stress_v the largest" -body {
    set result {}
    foreach {heights instants} [list \
            {1.40 1.50 1.60 1.70} [list 0.15e-6 [benchtest::at release1 0.15e-6] [benchtest::at fall 0.15e-6] [benchtest::at rise 0.15e-6]] \
            {1.70 1.60 1.50 1.40} [list [benchtest::at fire1 -0.15e-6] [benchtest::at fall -0.15e-6] [benchtest::at rise -0.15e-6] [benchtest::at stop -0.15e-6]]] {
        set points {}
        foreach node {g2 g3 g4 g3} height $heights instant $instants {
            dict lappend points $node {*}[benchtest::lift $node $instant $height]
        }
        set figures [benchtest::hold stress-windows-[join $heights -] $points]
        lappend result [lmap name {stress_op_v stress_rearm_v stress_fall_v stress_rise_v stress_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{1.400 1.500 1.600 1.700 1.700} {1.700 1.600 1.500 1.400 1.700}}

test benches-stress-rearm-order "stress_rearm_v is the larger of the two re-arm windows, in both orders" -body {
    set result {}
    foreach {first second} {1.55 1.45 1.45 1.55} {
        set figures [benchtest::hold stress-rearm-$first-$second [list \
            g3 [concat [benchtest::lift g3 [benchtest::at fire2 -0.15e-6] $first] \
                       [benchtest::lift g3 [benchtest::at release2 0.15e-6] $second]]]]
        lappend result [lmap name {stress_op_v stress_rearm_v stress_fall_v stress_rise_v stress_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{1.250 1.550 1.250 1.250 1.550} {1.250 1.550 1.250 1.250 1.550}}

test benches-armed-order "armed_v is the lower load voltage of the two armed instants, in both orders" -body {
    set result {}
    foreach {first second} {4.94 4.96 4.96 4.94} {
        set points {}
        foreach instant {armed1 armed2} value [list $first $second] {
            lappend points [benchtest::at $instant -0.2e-6] 5.0 [benchtest::at $instant -0.1e-6] $value \
                [benchtest::at $instant 0.1e-6] $value [benchtest::at $instant 0.2e-6] 5.0
        }
        lappend result [benchtest::volts [benchtest::hold armed-$first-$second [list out $points]] armed_v]
    }
    set result
} -result {4.940 4.940}

# each spread comes from one inner node moved by half of it, which widens two neighbouring Vds
test benches-spread-order "spread_v is the largest spread of the four instants, in both orders" -body {
    set result {}
    foreach spreads {{0.08 0.05 0.03 0.02} {0.02 0.03 0.05 0.08}} {
        lassign $spreads op first second end
        set stop [benchtest::at end]
        set points [list \
            d1 [list 0 [expr {1.25 + $op / 2}] 0.2e-6 1.25 [expr {$stop - 0.2e-6}] 1.25 $stop [expr {1.25 - $end / 2}]] \
            d2 [benchtest::peak 2.5 [benchtest::at armed1] [expr {2.5 + $first / 2}]] \
            d3 [benchtest::peak 3.75 [benchtest::at armed2] [expr {3.75 - $second / 2}]]]
        lappend result [benchtest::volts [benchtest::hold spread-[join $spreads -] $points] spread_v]
    }
    set result
} -result {0.080 0.080}

test benches-spread-armed-order "spread_armed_v is the largest spread of the armed instants and the end, spread_op_v the operating point" -body {
    set result {}
    foreach spreads {{0.03 0.07 0.05 0.02} {0.03 0.05 0.07 0.02} {0.09 0.02 0.05 0.07}} {
        lassign $spreads op first second end
        set stop [benchtest::at end]
        set points [list \
            d1 [list 0 [expr {1.25 + $op / 2}] 0.2e-6 1.25 [expr {$stop - 0.2e-6}] 1.25 $stop [expr {1.25 - $end / 2}]] \
            d2 [benchtest::peak 2.5 [benchtest::at armed1] [expr {2.5 + $first / 2}]] \
            d3 [benchtest::peak 3.75 [benchtest::at armed2] [expr {3.75 - $second / 2}]]]
        set figures [benchtest::hold spread-armed-[join $spreads -] $points]
        lappend result [lmap name {spread_op_v spread_armed_v spread_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{0.030 0.070 0.070} {0.030 0.070 0.070} {0.090 0.070 0.090}}

# two spreads just inside the re-arm window after the long on-time, in both orders, and a larger
# one just outside each end
test benches-spread-window "spread_window_v is the largest spread from the second release to the second armed instant" -body {
    set result {}
    foreach {early late} {0.06 0.04 0.04 0.06} {
        set points {}
        foreach instant [list [benchtest::at release2 -0.15e-6] [benchtest::at release2 0.15e-6] \
                [benchtest::at armed2 -0.15e-6] [benchtest::at armed2 0.15e-6]] spread [list 0.09 $early $late 0.09] {
            lappend points {*}[benchtest::peak 2.5 $instant [expr {2.5 + $spread / 2}]]
        }
        set figures [benchtest::hold spread-window-$early-$late [list d2 $points]]
        lappend result [lmap name {spread_window_v spread_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{0.060 0.000} {0.060 0.000}}

# out ramps from 0 V at the second release and passes 4.95 V, 1 percent below hv, 2.5 us later.
# The bench takes the last sample out of band, up to one 20 ns step early, so the crossing is
# placed late enough for that to stay under 1 percent.
test benches-rearm "rearm_us is the time from the second release to the load back within 1 percent" -body {
    set release [benchtest::at release2]
    set figures [benchtest::hold rearm [list out [list \
        [benchtest::at fire2] 5.0 [benchtest::at fire2 1e-9] 0 $release 0 [expr {$release + 2.5e-6 * 5.0 / 4.95}] 5.0]]]
    set value [dict get $figures rearm_us]
    list $value [near $value 2.5 0.01]
} -match glob -result {* 1}

test benches-von "von2_v to von4_v are Vgs of each upper device at the second release, von_v the least, in both orders" -body {
    set result {}
    foreach heights {{1.50 1.70 1.60} {1.60 1.70 1.50}} {
        set points {}
        foreach node {g2 g3 g4} height $heights {
            dict set points $node [benchtest::lift $node [benchtest::at release2] $height]
        }
        set figures [benchtest::hold von-[join $heights -] $points]
        lappend result [lmap name {von2_v von3_v von4_v von_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{1.500 1.700 1.600 1.500} {1.600 1.700 1.500 1.500}}

test benches-missing-node "a stand-in without node d2 fails the run" -body {
    list [catch {benchtest::hold missing {} d2} message] [string match "ngspice failed on *" $message]
} -result {1 1}

test benches-missing-figures "a stand-in without an inner node prints the error line and no figure" -body {
    set result {}
    foreach node {d1 d2 d3} {
        set failed [catch {benchtest::hold missing-$node {} $node}]
        set log [benchtest::log missing-$node]
        lappend result $node $failed [regexp -line {^error: an inner node} $log] [benchtest::figures $log]
    }
    set result
} -result {d1 1 1 {} d2 1 1 {} d3 1 1 {}}

test benches-hold-names "the hold bench prints its figures in order, one upper-device Vgs for each of M2 to M4" -body {
    dict keys [benchtest::hold names {}]
} -result {held_v leakage_ua stress_v spread_v on_v armed_v rearm_us von_v stress_op_v stress_rearm_v stress_fall_v stress_rise_v spread_op_v spread_armed_v spread_window_v von2_v von3_v von4_v}

# the trigger crosses half of vdd at 1.025 ns, and out falls from 1.05 ns to 2.05 ns
test benches-fire "fall_ps and delay_ps of a linear fall of 1 ns" -body {
    set waves [dict create g1 {0 0} out {0 5.0 1.05e-9 5.0 2.05e-9 0}]
    dict for {node level} $benchtest::levels {
        if {$node ne "out"} { dict set waves $node [list 0 $level] }
    }
    set figures [benchtest::fire fire $waves]
    list [dict get $figures fall_ps] [near [dict get $figures fall_ps] 800 0.01] \
        [dict get $figures delay_ps] [near [dict get $figures delay_ps] 525 0.01]
} -match glob -result {* 1 * 1}

# the run can end a rounding error short of its stop time, as it does with an on-time of 5 us,
# so the end of the final wait is sampled one step before the stop
test benches-end-instant "the spread at the end of the run counts whatever the stop time" -setup {
    set saved $benchtest::sizing
    dict set benchtest::sizing timing long 5e-6
} -body {
    set stop [benchtest::at end]
    set figures [benchtest::hold end-instant [list d1 [list [expr {$stop - 0.2e-6}] 1.25 $stop 1.29]]]
    benchtest::volts $figures spread_v
} -cleanup {
    set benchtest::sizing $saved
} -result 0.080
