namespace eval ::belstack::benches {
    # hold bench timing
    variable settle 1e-6
    variable gap 0.5e-6
    variable ramp 1e-6
    variable dwell 0.5e-6
    variable edge 1e-9
    variable step 20e-9
    # a window that starts at a found event opens 1 ns after it, because control-mode meas keeps
    # seven significant digits of the time found, which near 100 us can be 45 ps early
    variable lag 1e-9
    # collapse window offset, past the rounding of a time found near 1 ns
    variable offset 1e-12
    # re-arm window in re-arm times
    variable window 1.5
    # out band in volts
    variable band 0.01
    # drain band, share of hv
    variable drain_band 0.01
}

proc ::belstack::benches::number {value} {
    format %.6g $value
}

# positive sizing value
proc ::belstack::benches::positive {sizing args} {
    if {![dict exists $sizing {*}$args]} { error "the sizing has no $args" }
    set value [dict get $sizing {*}$args]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "the sizing's $args is '$value', not a positive number"
    }
    return $value
}

# element-wise max or min
proc ::belstack::benches::fold {vector term {sense max}} {
    set sign [expr {$sense eq "max" ? "+" : "-"}]
    return "let $vector = ($vector+$term${sign}abs($vector-($term)))/2"
}

# p-well junctions to hv, at the layout's areas
proc ::belstack::benches::junctions {sizing} {
    set wells [dict get $sizing wells]
    if {[llength $wells] != [dict get $sizing depth]} { error "the sizing has [llength $wells] p-wells for [dict get $sizing depth] devices" }
    set lines {}
    for {set i 1} {$i <= [dict get $sizing depth]} {incr i} {
        set well [lindex $wells $i-1]
        set node [expr {$i == 1 ? "0" : "xdut.d[expr {$i - 1}]"}]
        foreach {name wall} {dpw bottom dsw sidewall} {
            lappend lines [format "%s%d %s hv pw2dn_junction_%s area=%s pj=%s" $name $i $node $wall \
                [number [dict get $well area]] [number [dict get $well perim]]]
        }
    }
    return $lines
}

# the divider's taps as the operating point's start: at ss_cold with 18 fingers the solver found
# g3 near 4 kV without them and the transient then crawled for longer than the run limit
proc ::belstack::benches::nodesets {sizing} {
    set depth [dict get $sizing depth]
    set hv [dict get $sizing hv]
    set values {}
    for {set i 1} {$i < $depth} {incr i} {
        set tap [number [expr {$hv * $i / double($depth)}]]
        lappend values "v(xdut.d$i)=$tap" "v(xdut.g[expr {$i + 1}])=$tap"
    }
    lappend values "v(out)=[number $hv]"
    return ".nodeset [join $values]"
}

# a drain above its tap plus half a share at the operating point voids the run, because a node
# name that the block lacks gives a new node in ngspice, which floats to hv
proc ::belstack::benches::nodes {depth} {
    set lines [list "meas tran checkhv find v(hv) at=0" "let wrong = 0"]
    for {set i 1} {$i < $depth} {incr i} {
        lappend lines "meas tran check$i find v(xdut.d$i) at=0"
        lappend lines "let wrong = wrong + (check$i gt checkhv*[number [expr {($i + 0.5) / $depth}]])"
    }
    return $lines
}

# probed nodes within the supplies at the operating point; the kit's res_xhigh_po has a second root
# with its body far past its fitted range, where its voltage coefficient turns the resistance negative,
# and an operating point found there holds nodes kilovolts above hv. Later excursions are the circuit's
# own and are judged by the stress rows: a divider fault's drain dips 1.1 V under vss in a supply fall
proc ::belstack::benches::range {depth {analysis tran}} {
    # a transient's first point; an op's vector is a scalar, which ngspice does not index
    set first [expr {$analysis eq "tran" ? "\[0\]" : ""}]
    set nodes [list out]
    for {set i 1} {$i < $depth} {incr i} { lappend nodes xdut.d$i }
    for {set i 1} {$i <= $depth} {incr i} { lappend nodes xdut.g$i }
    set lines [list "let railtop = v(hv)$first+1" "let railbottom = -1"]
    set checks {}
    foreach node $nodes {
        set name [string map {xdut. {}} $node]
        lappend lines "let outside_$name = (v($node)$first gt railtop) + (v($node)$first lt railbottom)"
        lappend checks outside_$name "node $node is outside the supplies by more than 1 V at the operating point"
    }
    list $lines $checks
}

# an aborted transient leaves its vectors up to the abort, so the run's last instant is checked
proc ::belstack::benches::finished {stop} {
    list "let tend = time\[length(time)-1\]" "let short = tend lt [format %.10g [expr {$stop * (1 - 1e-6)}]]"
}

# guarded echo lines
proc ::belstack::benches::report {figures {checks {}} {guards {}}} {
    set checks [list short "the transient stopped before its end" \
        wrong "an inner node of the block is missing or off its tap at the operating point" {*}$checks]
    set lines {}
    set flags {}
    foreach {flag message} $checks {
        lappend lines "if $flag > 0" "  echo \"error: $message\"" "end"
        lappend flags $flag
    }
    lappend lines "if [join $flags +] eq 0"
    foreach figure $figures {
        set depth 0
        if {[dict exists $guards $figure]} {
            foreach {flag message} [dict get $guards $figure] {
                set indent [string repeat "  " [incr depth]]
                lappend lines "${indent}if $flag > 0" "$indent  echo \"error: $figure: $message\"" "${indent}else"
            }
        }
        lappend lines "[string repeat "  " [incr depth]]echo \"$figure = \$&$figure\""
        for {set level [expr {$depth - 1}]} {$level > 0} {incr level -1} {
            lappend lines "[string repeat "  " $level]end"
        }
    }
    lappend lines "end"
    return $lines
}

# deck head
proc ::belstack::benches::head {sizing bench supply trigger card} {
    set block [dict get $sizing block]
    set lines [list "$bench bench of $block: written by belstack benches (belstack/benches.tcl); do not edit"]
    lappend lines "xdut hv out vdd 0 fire $block" "vhv hv 0 $supply" "vdd vdd 0 {vdd}" "vfire fire 0 $trigger" "cload out 0 {cload}"
    # gear: with the trapezoidal rule the hold bench of the Rc sweep's lowest row at ss_cold stopped at
    # the corner of the supply's rise with a timestep too small (trouble with node vfire#branch)
    lappend lines ".option method=gear"
    lappend lines "* p-well junctions, which the schematic and the extracted netlist leave out"
    lappend lines {*}[junctions $sizing]
    lappend lines [nodesets $sizing]
    lappend lines {*}[split [string trimright $card] \n]
    return $lines
}

# Vds of each device
proc ::belstack::benches::drains {depth} {
    set lines {}
    for {set i 1} {$i <= $depth} {incr i} {
        set drain [expr {$i == $depth ? "v(out)" : "v(xdut.d$i)"}]
        set source [expr {$i == 1 ? "" : "-v(xdut.d[expr {$i - 1}])"}]
        lappend lines "let vd$i = $drain$source"
    }
    return $lines
}

# counted stress terms
proc ::belstack::benches::counted {index first} {
    if {$index < $first} { return [list vds$index] }
    list vds$index vgs$index vgd$index
}

# stress vectors by device
proc ::belstack::benches::stress {depth first} {
    set lines [drains $depth]
    for {set i 1} {$i <= $depth} {incr i} {
        lappend lines "let vds$i = abs(vd$i)"
        if {$i >= $first} {
            set drain [expr {$i == $depth ? "v(out)" : "v(xdut.d$i)"}]
            set source [expr {$i == 1 ? "0" : "v(xdut.d[expr {$i - 1}])"}]
            lappend lines "let vgs$i = abs(v(xdut.g$i)-$source)" "let vgd$i = abs(v(xdut.g$i)-$drain)"
        }
        set terms [counted $i $first]
        lappend lines "let device$i = [lindex $terms 0]"
        foreach term [lrange $terms 1 end] {
            lappend lines [fold device$i $term]
        }
    }
    lappend lines "let stress = device1"
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines [fold stress device$i]
    }
    return $lines
}

# Vds spread
proc ::belstack::benches::spread {depth vector} {
    set lines [list "let most = vd1" "let least = vd1"]
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines [fold most vd$i max] [fold least vd$i min]
    }
    lappend lines "let $vector = most-least"
    return $lines
}

# hold bench
proc ::belstack::benches::hold {sizing card} {
    variable settle
    variable gap
    variable ramp
    variable dwell
    variable edge
    variable step
    variable lag
    variable window
    variable band
    variable drain_band
    set depth [dict get $sizing depth]
    set rearm [dict get $sizing rearm simulated]
    set clock [dict get $sizing timing clock]
    set long [dict get $sizing timing long]

    # bench instants
    set fire1 $settle
    set release1 [expr {$fire1 + $clock}]
    set fire2 [expr {$release1 + $rearm + $gap}]
    set release2 [expr {$fire2 + $long}]
    set fall [expr {$release2 + $window * $rearm}]
    set rise [expr {$fall + $ramp + $dwell}]
    set stop [expr {$rise + $ramp + $rearm}]
    # the final wait is sampled one step before the stop, because the run can end a rounding error short of it
    set end [expr {$stop - $step}]
    foreach name {rearm fire1 release1 fire2 release2 fall rise stop end edge ramp step} {
        set t($name) [number [set $name]]
    }

    # trigger and supply
    set pulses "0 0"
    foreach {on off} [list $fire1 $release1 $fire2 $release2] {
        append pulses " [number $on] 0 [number [expr {$on + $edge}]] {vdd} [number $off] {vdd} [number [expr {$off + $edge}]] 0"
    }
    set supply "pwl(0 {vhv} $t(fall) {vhv} [number [expr {$fall + $ramp}]] 0 [number $rise] 0 [number [expr {$rise + $ramp}]] {vhv})"
    set lines [head $sizing hold $supply "pwl($pulses)" $card]

    lappend lines ".control"
    lappend lines "tran 1n $t(stop) 0 $t(step)"
    lappend lines {*}[finished $t(stop)]

    lappend lines "* operating point with the trigger low"
    lappend lines "meas tran supply0 find v(hv) at=0"
    lappend lines "meas tran out0 find v(out) at=0"
    lappend lines "meas tran current0 find i(vhv) at=0"
    lappend lines "let held_v = out0"
    lappend lines "let leakage_ua = -current0*1e6"
    lappend lines "meas tran standby0 find i(vdd) at=0"
    lappend lines "let standby_ua = -standby0*1e6"
    for {set i 1} {$i < $depth} {incr i} {
        lappend lines "meas tran level$i find v(xdut.d$i) at=0"
    }

    lappend lines "* releases: g1 through a tenth of vdd, falling"
    lappend lines "meas tran supplyvdd find v(vdd) at=0"
    lappend lines "let tenth = 0.1*supplyvdd"
    lappend lines {meas tran release1 when v(xdut.g1)=$&tenth fall=1}
    lappend lines {meas tran release2 when v(xdut.g1)=$&tenth fall=2}
    lappend lines "let armed1 = release1+$t(rearm)"
    lappend lines "let armed2 = release2+$t(rearm)"
    lappend lines "let open1 = release1+[number $lag]"
    lappend lines "let open2 = release2+[number $lag]"

    lappend lines "* stress over every instant with the trigger off"
    lappend lines {*}[stress $depth 1]
    lappend lines "meas tran stressa max stress from=0 to=$t(fire1)"
    lappend lines "meas tran stressb max stress from=open1 to=$t(fire2)"
    lappend lines "meas tran stressc max stress from=open2 to=$t(stop)"
    lappend lines "let stress_v = stressa"
    lappend lines [fold stress_v stressb] [fold stress_v stressc]

    # each supply window opens 1 ns before its edge, because ngspice places the time point of a
    # breakpoint a few picoseconds early and that point belongs to the edge
    lappend lines "* stress by phase: operating point, re-arm, supply fall and supply rise"
    lappend lines "meas tran stressrearm max stress from=open2 to=$t(fall)"
    lappend lines "meas tran stressfall max stress from=[number [expr {$fall - $edge}]] to=$t(rise)"
    lappend lines "meas tran stressrise max stress from=[number [expr {$rise - $edge}]] to=$t(stop)"
    lappend lines "let stress_op_v = stressa"
    lappend lines "let stress_rearm_v = stressb" [fold stress_rearm_v stressrearm]
    lappend lines "let stress_fall_v = stressfall"
    lappend lines "let stress_rise_v = stressrise"

    lappend lines "* spread at the operating point, each armed instant and the end"
    lappend lines {*}[spread $depth spread]
    lappend lines "meas tran spreadop find spread at=0"
    lappend lines "meas tran spread1 find spread at=armed1"
    lappend lines "meas tran spread2 find spread at=armed2"
    lappend lines "meas tran spreadend find spread at=$t(end)"
    lappend lines "let spread_v = spreadop"
    lappend lines [fold spread_v spread1] [fold spread_v spread2] [fold spread_v spreadend]
    lappend lines "let spread_op_v = spreadop"
    lappend lines "let spread_armed_v = spread1" [fold spread_armed_v spread2] [fold spread_armed_v spreadend]

    lappend lines "* spread over the re-arm after the long on-time, printed only"
    lappend lines "meas tran spreadwindow max spread from=open2 to=armed2"
    lappend lines "let spread_window_v = spreadwindow"

    lappend lines "* load at the end of the long on-time and at the armed instants"
    lappend lines "meas tran outon find v(out) at=$t(release2)"
    lappend lines "let on_v = outon"
    lappend lines "meas tran outarmed1 find v(out) at=armed1"
    lappend lines "meas tran outarmed2 find v(out) at=armed2"
    lappend lines "let armed_v = outarmed1"
    lappend lines [fold armed_v outarmed2 min]

    lappend lines "* re-arm after the long on-time: last instant out is off its held level or a drain off its own"
    lappend lines "let late = abs(v(out)-out0) gt [number $band]"
    for {set i 1} {$i < $depth} {incr i} {
        lappend lines "let late = late + (abs(v(xdut.d$i)-level$i) gt [number $drain_band]*supply0)"
    }
    lappend lines "let lateness = (late gt 0)*time"
    lappend lines "meas tran lastlate max lateness from=open2 to=$t(fall)"
    # the window's end is sampled a step early, before the supply's fall can pull any node back
    lappend lines "meas tran lateend find late at=[number [expr {$fall - $step}]]"
    lappend lines "let rearm_us = (lastlate-release2)*1e6"
    lappend lines "let unsettled = lateend gt 0"
    lappend lines "let unmoved = lastlate le 0"

    lappend lines "* least on-state Vgs of the upper devices at the end of the long on-time"
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines "meas tran drive$i find v(xdut.g$i) at=$t(release2)"
        lappend lines "meas tran source$i find v(xdut.d[expr {$i - 1}]) at=$t(release2)"
    }
    lappend lines "let von_v = drive2-source2"
    for {set i 3} {$i <= $depth} {incr i} {
        lappend lines "let term = drive$i-source$i" [fold von_v term min]
    }
    set vons {}
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines "let von${i}_v = drive$i-source$i"
        lappend vons von${i}_v
    }
    # figures and guards
    lappend lines {*}[nodes $depth]
    lassign [range $depth] checks outside
    lappend lines {*}$checks
    set figures {held_v leakage_ua stress_v spread_v on_v armed_v rearm_us von_v}
    lappend figures stress_op_v stress_rearm_v stress_fall_v stress_rise_v spread_op_v spread_armed_v spread_window_v {*}$vons standby_ua
    set guards [dict create rearm_us {
        unsettled "out or a drain is still off its held level at the end of the re-arm window"
        unmoved "neither out nor a drain left its held level after the long on-time"
    }]
    lappend lines {*}[report $figures $outside $guards]
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# fire bench
proc ::belstack::benches::fire {sizing card} {
    variable offset
    set depth [dict get $sizing depth]
    set rating [number [positive $sizing rating]]
    set recovery [positive $sizing timing recovery]
    # longest predicted fall
    set falls {}
    dict for {corner figures} [dict get $sizing predicted] {
        lappend falls [dict get $figures fall_ps]
    }
    set fall [expr {1e-12 * [tcl::mathfunc::max {*}$falls]}]
    set start 1e-9
    set stop [number [expr {$start + $recovery}]]
    # step and window
    set step [number [expr {$fall / 10}]]
    set window "from=[number $start] to=$stop"

    set lines [head $sizing fire "{vhv}" "pwl(0 0 [number $start] 0 [number [expr {$start + 50e-12}]] {vdd})" $card]

    lappend lines ".control"
    lappend lines "tran $step $stop 0 $step"
    lappend lines {*}[finished $stop]
    lappend lines "meas tran supply0 find v(hv) at=0"
    lappend lines "meas tran supplyvdd find v(vdd) at=0"
    lappend lines "let high = 0.9*supply0"
    lappend lines "let low = 0.1*supply0"
    lappend lines "let half = 0.5*supply0"
    lappend lines "let trigger = 0.5*supplyvdd"
    lappend lines {meas tran falling90 when v(out)=$&high fall=1}
    lappend lines {meas tran falling10 when v(out)=$&low fall=1}
    lappend lines {meas tran fired when v(fire)=$&trigger rise=1}
    lappend lines {meas tran crossed when v(out)=$&half fall=1}
    lappend lines "let fall_ps = (falling10-falling90)*1e12"
    lappend lines "let delay_ps = (crossed-fired)*1e12"

    lappend lines "* Vds of every device, Vgs and Vgd of the upper ones, from the trigger edge to the stop"
    lappend lines {*}[stress $depth 2]
    lappend lines "meas tran stressfire max stress $window"
    lappend lines "let stress_v = stressfire"

    lappend lines "* each term, and the time each device spends above the rating"
    set figures {fall_ps delay_ps stress_v}
    foreach kind {vds vgs vgd} {
        for {set i 1} {$i <= $depth} {incr i} {
            if {"$kind$i" ni [counted $i 2]} continue
            lappend lines "meas tran most$kind$i max $kind$i $window" "let $kind${i}_v = most$kind$i"
            lappend figures $kind${i}_v
        }
    }
    lappend lines "let rating = $rating"
    for {set i 1} {$i <= $depth} {incr i} {
        lappend lines "let above$i = device$i gt rating"
        lappend lines "meas tran spent$i integ above$i $window" "let over${i}_ns = spent$i*1e9"
        lappend figures over${i}_ns
    }

    lappend lines "* every counted term back under the rating at the stop"
    lappend lines "let unrecovered = stress\[length(stress)-1\] gt rating"

    # an unfinished g1 edge counts as droop, because it starves M1 just as a sag does
    lappend lines "* least g1 while out falls from 90 to 10 percent of hv"
    lappend lines "let collapse = falling90+[number $offset]"
    lappend lines "meas tran least min v(xdut.g1) from=collapse to=falling10"
    lappend lines "let g1_least_v = least"
    lappend figures g1_least_v

    # figures and recovery check
    lappend lines {*}[nodes $depth]
    lassign [range $depth] checks outside
    lappend lines {*}$checks
    lappend lines {*}[report $figures [list unrecovered "a gate has not recovered by the end of the run" {*}$outside]]
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# pw2dn cards without series resistance, bottom wall and sidewall apart
proc ::belstack::benches::card {kit} {
    ::belstack::passives::cards $kit sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_junction
}

proc ::belstack::benches::write {sizing folder} {
    set card [card [dict get $sizing kit]]
    file mkdir $folder
    set paths {}
    foreach bench {hold fire} {
        set path [file join $folder $bench.sp]
        set f [open $path.new w]
        puts -nonewline $f [$bench $sizing $card]
        close $f
        file rename -force $path.new $path
        lappend paths $path
    }
    return $paths
}
