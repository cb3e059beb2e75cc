namespace eval benchtest {
    variable sizing {
        block stack_switch
        depth 4
        hv 5.0
        wells {{area 100 perim 40} {area 110 perim 42} {area 120 perim 44} {area 130 perim 46}}
        rearm {simulated 2e-6}
        timing {clock 100e-9 long 8e-6 recovery 20e-9}
        predicted {tt {fall_ps 100} ss_hot {fall_ps 150}}
        rating 1.8
    }
    variable card ".model pw2dn_junction_bottom d is=1e-18 cj=1e-16\n.model pw2dn_junction_sidewall d is=1e-18 cj=1e-16"
    variable supplies ".param vdd=1.8 vhv=5.0 cload=1e-12"

    # held levels
    variable levels {out 5.0 d1 1.25 d2 2.5 d3 3.75 g2 1.25 g3 2.5 g4 3.75}

    # hold bench instants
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

    # triangle peak
    proc peak {level time value {width 0.1e-6}} {
        list [expr {$time - $width}] $level $time $value [expr {$time + $width}] $level
    }

    # g1 crosses a tenth of vdd exactly at each release
    proc trigger {} {
        set points {0 0}
        foreach {on off} {fire1 release1 fire2 release2} {
            lappend points [at $on] 0 [at $on 1e-9] 1.8 [at $off -0.9e-9] 1.8 [at $off 0.1e-9] 0
        }
        return $points
    }

    # supply corners as fractions
    proc supply {} {
        list 0 1 [at fall] 1 [at fall [at ramp]] 0 [at rise] 0 [at rise [at ramp]] 1
    }

    # supply fraction at a time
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

    # lift over the held wave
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

    # merged vertices in time order
    proc merge {base points} {
        set vertices {}
        foreach {time value} [concat $base $points] {
            dict set vertices [format %.10g $time] $value
        }
        set sorted {}
        foreach time [lsort -real [dict keys $vertices]] {
            lappend sorted $time [dict get $vertices $time]
        }
        return $sorted
    }

    # held node wave
    proc wave {level points} {
        set base {}
        foreach {time factor} [supply] {
            lappend base $time [expr {$level * $factor}]
        }
        merge $base $points
    }

    proc overlay {points node} {
        expr {[dict exists $points $node] ? [dict get $points $node] : {}}
    }

    # stand-in subcircuit
    proc subcircuit {waves {extra {}}} {
        set lines [list ".subckt stack_switch hv out vdd vss fire"]
        dict for {node points} $waves {
            lappend lines "v$node $node vss pwl([join [lmap value $points {format %.10g $value}]])"
        }
        lappend lines {*}$extra
        lappend lines ".ends stack_switch"
        join $lines \n
    }

    # hold stand-in
    proc standin {points {without {}} {extra {}}} {
        variable levels
        set waves [dict create g1 [merge [trigger] [overlay $points g1]]]
        dict for {node level} $levels {
            dict set waves $node [wave $level [overlay $points $node]]
        }
        subcircuit [dict remove $waves {*}$without] $extra
    }

    # the fire stand-in takes g1 to vdd at 1.05 ns, and every other node from its held level to zero
    # between 1.05 ns and 2.05 ns
    proc collapse {{points {}}} {
        variable levels
        set waves [dict create g1 [merge {0 0 1e-9 0 1.05e-9 1.8} [overlay $points g1]]]
        dict for {node level} $levels {
            dict set waves $node [merge [list 0 $level 1.05e-9 $level 2.05e-9 0] [overlay $points $node]]
        }
        return $waves
    }

    # node values that put HEIGHT on one term of device INDEX and half of it on its other two, with
    # every other term at zero because the source sits at zero and every node above the drain follows it
    proc pose {kind index height} {
        variable sizing
        set depth [dict get $sizing depth]
        set half [expr {$height / 2.0}]
        switch $kind {
            vds { lassign [list $half $height] gate drain }
            vgs { lassign [list $height $half] gate drain }
            vgd { lassign [list $half [expr {-$half}]] gate drain }
        }
        set values {}
        if {$index > 1} { dict set values g$index $gate }
        for {set i $index} {$i <= $depth} {incr i} {
            dict set values [expr {$i == $depth ? "out" : "d$i"}] $drain
            if {$i > $index} { dict set values g$i $drain }
        }
        return $values
    }

    # pose over a time profile
    proc shape {pose profile} {
        set points {}
        dict for {node value} $pose {
            foreach {time factor} $profile {
                dict lappend points $node $time [expr {$value * $factor}]
            }
        }
        return $points
    }

    # unit triangle
    proc triangle {time {width 0.2e-9}} {
        list [expr {$time - $width}] 0 $time 1 [expr {$time + $width}] 0
    }

    # points merged per node
    proc gather {args} {
        set all {}
        foreach points $args {
            dict for {node values} $points {
                dict lappend all $node {*}$values
            }
        }
        return $all
    }

    # bench around a stand-in
    proc simulate {name bench standin} {
        variable supplies
        set lines [split $bench \n]
        set text [join [list [lindex $lines 0] $supplies $standin {*}[lrange $lines 1 end]] \n]
        set deck [::belstack::ngspice::deck [fresh $name] $text]
        figures [lindex [::belstack::ngspice::run [list $deck] "" [::belstack::confirm::guarded $bench]] 0]
    }

    # figures of a log
    proc figures {log} {
        set result {}
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict set result $name $value
        }
        return $result
    }

    # hold and fire runs
    proc hold {name points {without {}} {extra {}}} {
        variable sizing
        variable card
        simulate $name [::belstack::benches::hold $sizing $card] [standin $points $without $extra]
    }

    proc fire {name waves} {
        variable sizing
        variable card
        simulate $name [::belstack::benches::fire $sizing $card] [subcircuit $waves]
    }

    proc volts {figures name} {
        format %.3f [dict get $figures $name]
    }

    # log of a run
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

# one gate is lifted in each window, by heights that climb with each lift just inside the window's
# start and then fall with each lift just inside its end, so that a window reaching into its
# neighbour or stopping short reads another height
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

# near 100 us control-mode meas rounds a found time to 100 ps. G1 overshoots to 1.86 V 73 ps before
# the second release at 100.5 us and falls to zero in 20 ps, crossing a tenth of vdd 45 ps past
# 100.4999 us, which meas keeps as the release, so the overshoot lies after it.
test benches-stress-overshoot "an overshoot of g1 just before a release near 100 us does not count as stress" -setup {
    set saved $benchtest::sizing
    dict set benchtest::sizing timing long 96.9e-6
} -body {
    set peak [benchtest::at release2 -73e-12]
    set figures [benchtest::hold stress-overshoot [list g1 \
        [list [expr {$peak - 30e-12}] 1.8 $peak 1.86 [expr {$peak + 20e-12}] 0]]]
    lmap name {stress_op_v stress_rearm_v stress_fall_v stress_rise_v stress_v} {benchtest::volts $figures $name}
} -cleanup {
    set benchtest::sizing $saved
} -result {1.250 1.250 1.250 1.250 1.250}

# each lift starts 1.1 ns after its release, just inside the window that opens 1 ns after it
test benches-stress-after-release "a stress just past the opening of each window after a release counts, in both orders" -body {
    set result {}
    foreach {first second} {1.45 1.55 1.55 1.45} {
        set figures [benchtest::hold stress-after-$first-$second [list \
            g3 [concat [benchtest::lift g3 [benchtest::at release1 1.5e-9] $first 0.4e-9] \
                       [benchtest::lift g3 [benchtest::at release2 1.5e-9] $second 0.4e-9]]]]
        lappend result [lmap name {stress_op_v stress_rearm_v stress_v} {benchtest::volts $figures $name}]
    }
    set result
} -result {{1.250 1.550 1.550} {1.250 1.550 1.550}}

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

# out ramps from 0 V at the second release and passes 4.99 V, 10 mV below its held 5.0 V, 2.5 us later.
# The bench takes the last sample out of band, up to one 20 ns step early, so the crossing is
# placed late enough for that to stay under 1 percent.
test benches-rearm "rearm_us is the time from the second release to the load back within 10 mV of its held level" -body {
    set release [benchtest::at release2]
    set figures [benchtest::hold rearm [list out [list \
        [benchtest::at fire2] 5.0 [benchtest::at fire2 1e-9] 0 $release 0 [expr {$release + 2.5e-6 * 5.0 / 4.99}] 5.0]]]
    set value [dict get $figures rearm_us]
    list $value [near $value 2.5 0.01]
} -match glob -result {* 1}

# out comes back to 9.5 mV and to 10.5 mV below its held level 1 us after the second release and
# stays there until the supply falls, 3 us after it
test benches-rearm-band "out just inside its 10 mV band gives a re-arm time, just outside it the error line" -body {
    set release [benchtest::at release2]
    set result {}
    foreach offset {0.0095 0.0105} {
        set name rearm-band-$offset
        set figures [benchtest::hold $name [list out [list [benchtest::at fire2] 5.0 [benchtest::at fire2 1e-9] 0 \
            $release 0 [expr {$release + 1e-6}] [expr {5.0 - $offset}] [expr {[benchtest::at fall] - 1e-9}] [expr {5.0 - $offset}]]]]
        lappend result [dict exists $figures rearm_us] [regexp -line {^error: rearm_us: out or a drain is still off} [benchtest::log $name]] \
            [dict exists $figures held_v]
    }
    set result
} -result {1 0 1 0 1 1}

# d3 sits 0.99 and 1.01 percent of hv above its held level from 1 us after the second release to the supply's fall
test benches-rearm-drain "a drain just inside 1 percent of hv of its held level gives a re-arm time, just outside it the error line" -body {
    set release [benchtest::at release2]
    set result {}
    foreach share {0.0099 0.0101} {
        set name rearm-drain-$share
        set level [expr {3.75 + 5.0 * $share}]
        set figures [benchtest::hold $name [list d3 [list [benchtest::at fire2] 3.75 [benchtest::at fire2 1e-9] 0 \
            $release 0 [expr {$release + 1e-6}] $level [expr {[benchtest::at fall] - 1e-9}] $level]]]
        lappend result [dict exists $figures rearm_us] [regexp -line {^error: rearm_us: out or a drain is still off} [benchtest::log $name]]
    }
    set result
} -result {1 0 0 1}

test benches-rearm-unmoved "a load that never leaves its band prints the error line for rearm_us and not 0" -body {
    set figures [benchtest::hold rearm-unmoved {}]
    list [dict exists $figures rearm_us] [regexp -line {^error: rearm_us: neither out nor a drain left} [benchtest::log rearm-unmoved]] \
        [dict exists $figures armed_v]
} -result {0 1 1}

# a 1.8 MOhm resistor from vdd to vss in the stand-in draws 1.8 V / 1.8 MOhm = 1 uA
test benches-standby "standby_ua is the current drawn from vdd at the operating point" -body {
    set figures [benchtest::hold standby {} {} {"rstandby vdd vss 1.8meg"}]
    near [dict get $figures standby_ua] 1.0 1e-3
} -result 1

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
    set release [benchtest::at release2]
    dict keys [benchtest::hold names [list out [list [benchtest::at fire2] 5.0 [benchtest::at fire2 1e-9] 0 $release 0 [expr {$release + 1e-6}] 5.0]]]
} -result {held_v leakage_ua stress_v spread_v on_v armed_v rearm_us von_v stress_op_v stress_rearm_v stress_fall_v stress_rise_v spread_op_v spread_armed_v spread_window_v von2_v von3_v von4_v standby_ua}

# the trigger crosses half of vdd at 1.025 ns, and out falls from 1.05 ns to 2.05 ns
test benches-fire "fall_ps and delay_ps of a linear fall of 1 ns" -body {
    set figures [benchtest::fire fire [benchtest::collapse]]
    list [dict get $figures fall_ps] [near [dict get $figures fall_ps] 800 0.01] \
        [dict get $figures delay_ps] [near [dict get $figures delay_ps] 525 0.01]
} -match glob -result {* 1 * 1}

# G3 is lifted above its held level, by 1.75 V at 0.5 ns and by 1.6 V at 1.025 ns, before the
# collapse starts at 1.05 ns
test benches-fire-window "the stress window opens at the trigger edge" -body {
    set figures [benchtest::fire fire-window [benchtest::collapse \
        {g3 {0.4e-9 2.5 0.5e-9 4.25 0.6e-9 2.5 1.005e-9 2.5 1.025e-9 4.1 1.045e-9 2.5}}]]
    lmap name {stress_v vgs3_v} {benchtest::volts $figures $name}
} -result {1.600 1.600}

test benches-fire-names "the fire bench prints its figures in order, each term of each device counted" -body {
    dict keys [benchtest::fire fire-names [benchtest::collapse]]
} -result {fall_ps delay_ps stress_v vds1_v vds2_v vds3_v vds4_v vgs2_v vgs3_v vgs4_v vgd2_v vgd3_v vgd4_v over1_ns over2_ns over3_ns over4_ns g1_least_v}

# Vds of M1 peaks at 1.6 V with the stack above it following D1, then D1 sits at -0.15 V to the
# end with G1 at vdd, which puts 1.95 V on Vgd of M1 and 0.15 V on every other term next to D1
test benches-fire-m1 "stress_v counts Vds of M1 and leaves its Vgd out, in the window and at the stop" -body {
    set points [benchtest::gather [benchtest::shape [benchtest::pose vds 1 1.6] [benchtest::triangle 4e-9]] \
        {d1 {8e-9 0 8.5e-9 -0.15 30e-9 -0.15}}]
    set figures [benchtest::fire fire-m1 [benchtest::collapse $points]]
    lmap name {stress_v vds1_v over1_ns} {benchtest::volts $figures $name}
} -result {1.600 1.600 0.000}

# each term peaks twice, in triangles 0.5 ns apart, at 0.02 V apart and 0.04 V above the term before
test benches-fire-terms "each per-device term is the larger of its two peaks, in both orders" -body {
    set names {vds1 vds2 vds3 vds4 vgs2 vgs3 vgs4 vgd2 vgd3 vgd4}
    set result {}
    foreach order {rising falling} {
        set points {}
        set slot 0
        foreach name $names {
            regexp {^(\D+)(\d)$} $name -> kind index
            set low [expr {1.30 + 0.04 * [lsearch $names $name]}]
            set heights [list $low [expr {$low + 0.02}]]
            if {$order eq "falling"} { set heights [lreverse $heights] }
            foreach height $heights {
                set profile [benchtest::triangle [expr {3e-9 + 0.5e-9 * $slot}]]
                set points [benchtest::gather $points [benchtest::shape [benchtest::pose $kind $index $height] $profile]]
                incr slot
            }
        }
        set figures [benchtest::fire fire-terms-$order [benchtest::collapse $points]]
        lappend result [lmap name [list {*}$names stress] {benchtest::volts $figures ${name}_v}]
    }
    set result
} -result [lrepeat 2 {1.320 1.360 1.400 1.440 1.480 1.520 1.560 1.600 1.640 1.680 1.680}]

# Vds of M2 is a trapezoid to 2 V, up from 11 ns to 11.5 ns and down from 13.5 ns to 14 ns, so it
# is above 1.8 V from 11.45 ns to 13.55 ns, 2.10 ns. On M3 with D2 at zero, G3 is a trapezoid to
# 2 V over 4, 4.5, 7.5 and 8 ns and D3 one over 6, 6.5, 9.5 and 10 ns, so Vgs is above 1.8 V from
# 4.45 ns to 7.55 ns, Vds from 6.45 ns to 9.55 ns and Vgd from 4.45 ns to 6.05 ns and from 7.95 ns
# to 9.55 ns, so M3 has a term above from 4.45 ns to 9.55 ns, 5.10 ns.
test benches-fire-over "over2_ns and over3_ns are the time each device has any term above the rating" -body {
    set upper {6e-9 0 6.5e-9 2 9.5e-9 2 10e-9 0}
    set points [benchtest::gather \
        [benchtest::shape [benchtest::pose vds 2 2.0] {11e-9 0 11.5e-9 1 13.5e-9 1 14e-9 0}] \
        [dict create g3 {4e-9 0 4.5e-9 2 7.5e-9 2 8e-9 0} d3 $upper out $upper g4 $upper]]
    set figures [benchtest::fire fire-over [benchtest::collapse $points]]
    set over2 [dict get $figures over2_ns]
    set over3 [dict get $figures over3_ns]
    list [benchtest::volts $figures over1_ns] $over2 [near $over2 2.10 0.03] $over3 [near $over3 5.10 0.03] \
        [benchtest::volts $figures over4_ns] [benchtest::volts $figures stress_v]
} -match glob -result {0.000 * 1 * 1 0.000 2.000}

# Vgs of M3 rises from 15 ns and sits at HEIGHT through the stop at 21 ns
test benches-fire-recovery "a term just past the rating at the stop prints the error line and no figure, one just under it the figures" -body {
    set result {}
    foreach height {1.801 1.799} {
        set points [benchtest::shape [benchtest::pose vgs 3 $height] {15e-9 0 16e-9 1 30e-9 1}]
        set failed [catch {benchtest::fire fire-recovery-$height [benchtest::collapse $points]}]
        set log [benchtest::log fire-recovery-$height]
        set figures [benchtest::figures $log]
        lappend result $height $failed [regexp -line {^error: a gate has not recovered by the end of the run$} $log] \
            [expr {[dict size $figures] ? [benchtest::volts $figures stress_v] : "none"}]
    }
    set result
} -result {1.801 1 1 none 1.799 0 0 1.799}

# g1 reaches vdd at 1.05 ns and dips by each depth in a triangle 1 ns wide, at 3 ns and 6 ns
# out falls through 90 percent of hv at 1.15 ns and through 10 percent at 1.95 ns
test benches-fire-g1-least "g1_least_v is the bottom of the deeper dip of g1 while out falls, in both orders" -body {
    set result {}
    foreach depths {{0.40 0.30} {0.30 0.40}} {
        set dips {}
        foreach depth $depths time {1.4e-9 1.7e-9} {
            foreach {instant factor} [benchtest::triangle $time 0.1e-9] {
                lappend dips $instant [expr {1.8 - $depth * $factor}]
            }
        }
        set figures [benchtest::fire fire-g1-[join $depths -] [benchtest::collapse [list g1 $dips]]]
        lappend result [benchtest::volts $figures g1_least_v]
    }
    set result
} -result {1.400 1.400}

test benches-fire-g1-droop "g1_least_v is the bottom of a dip of 0.1 V while out falls, and a deeper dip after it does not count" -body {
    set dips {}
    foreach {time depth} {1.5e-9 0.1 3e-9 0.5} {
        foreach {instant factor} [benchtest::triangle $time 0.1e-9] {
            lappend dips $instant [expr {1.8 - $depth * $factor}]
        }
    }
    benchtest::volts [benchtest::fire fire-g1-droop [benchtest::collapse [list g1 $dips]]] g1_least_v
} -result 1.700

test benches-fire-g1-edge "a g1 that has not finished its edge while out falls reads as droop" -body {
    benchtest::volts [benchtest::fire fire-g1-edge [benchtest::collapse {g1 {1.05e-9 1.2 2.0e-9 1.2 2.5e-9 1.8}}]] g1_least_v
} -result 1.200

test benches-fire-no-fall "an out that never falls to 10 percent of hv fails the run" -body {
    set waves [benchtest::collapse]
    dict set waves out {0 5.0 1.05e-9 5.0 2.05e-9 1.0}
    list [catch {benchtest::fire fire-no-fall $waves} message] [string match "ngspice failed on *" $message]
} -result {1 1}

test benches-fire-missing-node "a fire stand-in without node d2 prints the error line and no figure" -body {
    set failed [catch {benchtest::fire fire-missing [dict remove [benchtest::collapse] d2]}]
    set log [benchtest::log fire-missing]
    list $failed [regexp -line {^error: an inner node} $log] [benchtest::figures $log]
} -result {1 1 {}}

test benches-fire-sizing "a sizing without a recovery time or a rating, or with either garbled, is refused" -body {
    set result {}
    foreach {keys value} {{timing recovery} {} rating {} rating 1.8V {timing recovery} 0 {timing recovery} -20e-9} {
        set sizing $benchtest::sizing
        if {$value eq ""} {
            dict unset sizing {*}$keys
        } else {
            dict set sizing {*}$keys $value
        }
        lappend result [catch {::belstack::benches::fire $sizing $benchtest::card} message] $message
    }
    set result
} -result {1 {the sizing has no timing recovery} 1 {the sizing has no rating} 1 {the sizing's rating is '1.8V', not a positive number} 1 {the sizing's timing recovery is '0', not a positive number} 1 {the sizing's timing recovery is '-20e-9', not a positive number}}

# with an on-time of 5 us the run ends a rounding error short of its stop time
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

# deck head
test benches-junctions "each p-well's bottom wall and sidewall take that well's own area and perimeter, the bottom one on ground" -body {
    lmap line [split [::belstack::benches::hold $benchtest::sizing $benchtest::card] \n] {
        if {![string match d\[ps\]\[wp\]* $line]} continue
        set line
    }
} -result {{dpw1 0 hv pw2dn_junction_bottom area=100 pj=40} {dsw1 0 hv pw2dn_junction_sidewall area=100 pj=40} {dpw2 xdut.d1 hv pw2dn_junction_bottom area=110 pj=42} {dsw2 xdut.d1 hv pw2dn_junction_sidewall area=110 pj=42} {dpw3 xdut.d2 hv pw2dn_junction_bottom area=120 pj=44} {dsw3 xdut.d2 hv pw2dn_junction_sidewall area=120 pj=44} {dpw4 xdut.d3 hv pw2dn_junction_bottom area=130 pj=46} {dsw4 xdut.d3 hv pw2dn_junction_sidewall area=130 pj=46}}

test benches-junctions-count "a sizing with fewer p-wells than devices is refused" -body {
    set sizing $benchtest::sizing
    dict set sizing wells [lrange [dict get $sizing wells] 0 2]
    ::belstack::benches::hold $sizing $benchtest::card
} -returnCodes error -result {the sizing has 3 p-wells for 4 devices}

test benches-nodesets "both benches start the operating point from the divider's taps" -body {
    lmap bench {hold fire} {
        lsearch -inline [split [::belstack::benches::$bench $benchtest::sizing $benchtest::card] \n] .nodeset*
    }
} -result {{.nodeset v(xdut.d1)=1.25 v(xdut.g2)=1.25 v(xdut.d2)=2.5 v(xdut.g3)=2.5 v(xdut.d3)=3.75 v(xdut.g4)=3.75 v(out)=5} {.nodeset v(xdut.d1)=1.25 v(xdut.g2)=1.25 v(xdut.d2)=2.5 v(xdut.g3)=2.5 v(xdut.d3)=3.75 v(xdut.g4)=3.75 v(out)=5}}

# hv is 5 V at the operating point, so a probed node may sit from -1 V to 6 V there; each stand-in node
# starts at its value and returns to its held level 0.5 us later, and a lift to 6.5 V after the second
# release is an excursion of the transient, which the check leaves to the stress rows
test benches-range-hold "a probed node just past 1 V outside the supplies at the operating point prints the error line naming it and no figure, one just inside the figures" -body {
    set release [benchtest::at release2]
    set load [list [benchtest::at fire2] 5.0 [benchtest::at fire2 1e-9] 0 $release 0 [expr {$release + 1e-6}] 5.0]
    set result {}
    foreach {node level height start} {g4 3.75 6.01 1 g4 3.75 5.99 1 d1 1.25 -1.01 1 d1 1.25 -0.99 1 g4 3.75 6.5 0} {
        set name range-hold-$node$height
        set points [expr {$start ? [list 0 $height 0.5e-6 $level] : [benchtest::peak $level [expr {$release + 2e-6}] $height]}]
        set failed [catch {benchtest::hold $name [list out $load $node $points]}]
        set log [benchtest::log $name]
        lappend result $node $height $failed [regexp -line "^error: node xdut.$node is outside the supplies by more than 1 V at the operating point\$" $log] \
            [dict exists [benchtest::figures $log] stress_v]
    }
    set result
} -result {g4 6.01 1 1 0 g4 5.99 0 0 1 d1 -1.01 1 1 0 d1 -0.99 0 0 1 g4 6.5 0 0 1}

test benches-range-fire "the fire bench prints the error line for a node just past 1 V outside the supplies at the operating point, and its figures just inside and for a later excursion" -body {
    set result {}
    foreach {node height start} {g4 6.01 1 g4 5.99 1 out -1.01 1 out -0.99 1 g4 6.5 0} {
        set name range-fire-$node$height
        set level [dict get $benchtest::levels $node]
        set points [expr {$start ? [list 0 $height 0.5e-9 $level] : [list 10e-9 0 10.5e-9 $height 11e-9 0]}]
        set failed [catch {benchtest::fire $name [benchtest::collapse [list $node $points]]}]
        set log [benchtest::log $name]
        set named [expr {$node eq "out" ? "out" : "xdut.$node"}]
        lappend result $node $height $failed [regexp -line "^error: node $named is outside the supplies by more than 1 V at the operating point\$" $log] \
            [dict exists [benchtest::figures $log] stress_v]
    }
    set result
} -result {g4 6.01 1 1 0 g4 5.99 0 0 1 out -1.01 1 1 0 out -0.99 0 0 1 g4 6.5 0 0 1}

# the operating point that stalled a sizing pass, with and without the taps as its start, under the
# sizing runs' start-up file
test benches-nodeset-case "the recorded ss_cold block finds g3 far off its tap without the nodeset and on it with the nodeset" -body {
    set f [open tests/cases/op_ss_cold.sp]
    set deck [string map [list PDK_ROOT $::env(PDK_ROOT)] [read $f]]
    close $f
    set sizing [dict create depth 4 hv 5.0]
    set result {}
    foreach {name extra} [list plain "" started [::belstack::benches::nodesets $sizing]] {
        set folder [fresh nodeset_$name]
        ::belstack::ngspice::deck $folder [string map [list ".control\n" "$extra\n.control\n"] $deck] $::belstack::confirm::init
        set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
        if {![regexp {v\(xdut\.g3\) = (\S+)} $output - g3]} { error "no v(xdut.g3) in the run in $folder" }
        lappend result [expr {abs($g3 - 2.5) < 0.05}]
    }
    set result
} -result {0 1}

# a transient cut short, as an aborted one leaves it: the deck's own run is stopped early in a copy
test benches-short "a hold or fire run that stops before its end prints the error line and no figure" -body {
    set result {}
    foreach bench {hold fire} standin [list [benchtest::standin {}] [benchtest::subcircuit [benchtest::collapse]]] {
        set text [::belstack::benches::$bench $benchtest::sizing $benchtest::card]
        if {![regexp -line {^tran (\S+) (\S+) (.*)$} $text line step stop rest]} { error "no tran line in the $bench bench" }
        set text [string map [list $line "tran $step [expr {$stop * 0.999}] $rest"] $text]
        set lines [split $text \n]
        set deck [::belstack::ngspice::deck [fresh short-$bench] [join [list [lindex $lines 0] $benchtest::supplies $standin {*}[lrange $lines 1 end]] \n]]
        catch {::belstack::ngspice::run [list $deck]}
        set log [benchtest::log short-$bench]
        lappend result $bench [regexp -line {^error: the transient stopped before its end} $log] [benchtest::figures $log]
    }
    set result
} -result {hold 1 {} fire 1 {}}

# the Rc sweep's lowest row at ss_cold, recorded before the benches took the gear method
test benches-gear-case "the recorded ss_cold hold deck stops short with the trapezoidal rule and runs to its end with gear" -body {
    set f [open tests/cases/hold_rc_low_ss_cold.sp]
    set deck [string map [list PDK_ROOT $::env(PDK_ROOT)] [read $f]]
    close $f
    set result {}
    foreach {name option} {trap "" gear " method=gear"} {
        set folder [fresh gear_case_$name]
        ::belstack::ngspice::deck $folder [string map [list ".option seed=1\n" ".option seed=1$option\n"] $deck] $::belstack::confirm::init
        # ngspice exits with an error where the transient aborts
        catch {exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder} output
        lappend result $name [regexp {Timestep too small} $output]
    }
    set result
} -result {trap 1 gear 0}
