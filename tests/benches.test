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

    # a node held at LEVEL that follows hv down and back up, with POINTS laid over it
    proc wave {level points} {
        set vertices {}
        set up [expr {[at rise] + [at ramp]}]
        foreach {time factor} [list 0 1 [at fall] 1 [at fall [at ramp]] 0 [at rise] 0 $up 1] {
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

test benches-missing-node "a stand-in without node d2 fails the run" -body {
    list [catch {benchtest::hold missing {} d2} message] [string match "ngspice failed on *" $message]
} -result {1 1}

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
