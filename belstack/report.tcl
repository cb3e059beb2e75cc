proc ::belstack::size::fmt {value digits} {
    format %.${digits}g $value
}

proc ::belstack::size::range {first last} {
    set values {}
    for {set i $first} {$i <= $last} {incr i} { lappend values $i }
    return $values
}

# largest fire stress term
proc ::belstack::size::stressing {run depth {only ""}} {
    set terms {}
    for {set i 1} {$i <= $depth} {incr i} {
        if {$only ne "" && $i != $only} continue
        foreach kind [expr {$i == 1 ? "vds" : "vds vgs vgd"}] {
            dict set terms "$i $kind" [dict get $run ${kind}${i}_v]
        }
    }
    lassign [worst max $terms] value key
    list $value {*}$key
}

# sizing report
proc ::belstack::size::report {sizing path} {
    set budget [dict get $sizing budgets]
    set device [dict get $sizing device]
    set lines {}
    set title "Sizing of [dict get $sizing block]"
    lappend lines ".. written by belstack size (belstack/report.tcl); do not edit" ""
    lappend lines $title [string repeat = [string length $title]] ""
    set confirm [dict get $sizing confirm]
    lappend lines "The sizes below come from the equations of the sizing step and the device tables in data/gmid,\
and were then run in the hold and fire benches at every corner and corrected until the budgets below held or no correction was left.\
Each worst case is taken over every corner of the specification, and the corner that binds is named." ""

    lappend lines "Budgets" "-------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - budget" "     - value"
    foreach {key unit scale} {stress V 1 fall ps 1e12 held V 1 leakage uA 1e6 spread V 1 discharge V 1 armed V 1 droop V 1} {
        set value [fmt [expr {[dict get $budget $key] * $scale}] [expr {$key eq "armed" ? 5 : 4}]]
        set where [expr {[llength [dict get $sizing scopes $key]] < [dict size [dict get $sizing predicted]] ? " at [join [dict get $sizing scopes $key] {, }]" : ""}]
        lappend lines "   * - $key" "     - $value $unit$where"
    }
    lappend lines ""

    lappend lines "Sizes" "-----" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - part" "     - size" "     - set by"
    set rows [list \
        "stack depth" "[dict get $sizing depth] devices" "stress budget" \
        "stacked devices" "[dict get $device fingers] fingers of [dict get $device wf] um, l = [dict get $device l] um ([fmt [dict get $device w] 4] um)" "fall budget at [dict get $sizing binding fall], hold budget at [dict get $sizing binding hold]" \
        "divider segment" "[fmt [expr {[dict get $sizing divider ohms] / 1e6}] 4] MOhm (res_xhigh_po, [dict get $sizing divider width] x [dict get $sizing divider length] um)" "leakage budget at [dict get $sizing binding leakage] with the resistors' temperature coefficient" \
        "settling resistors" "[fmt [expr {[dict get $sizing settle ohms] / 1e6}] 4] MOhm ([dict get $sizing settle width] x [dict get $sizing settle length] um)" "eight divider segments" \
        "turn-on capacitors" "[join [lmap c [dict get $sizing turn_on farads] {fmt [expr {$c * 1e15}] 4}] {, }] fF (MIM sides [join [dict get $sizing turn_on sides] {, }] um)" "a drive of [fmt [dict get $sizing gate drive] 3] V for each upper device at [dict get $sizing gate corner], the least that meets the fall budget" \
        "gate capacitors" "[join [lmap c [dict get $sizing gate_caps farads] {fmt [expr {$c * 1e15}] 4}] {, }] fF (nfet_01v8, l = [dict get $sizing gate_caps l] um, [join [lmap count [dict get $sizing gate_caps fingers] wf [dict get $sizing gate_caps wf] {format "%d x %s" $count $wf}] {, }] um)" "the top gate's kick [fmt [expr {100 * [dict get $sizing gate reach]}] 3] percent of the way to its limit, the others held to its peak" \
        "clamps" "l = [dict get $sizing clamp l] um, w = [dict get $sizing clamp w] um, [fmt [dict get $sizing clamp volts] 3] V at [dict get $sizing clamp corner]" "clamp budget" \
        "balance capacitors" "MIM sides [join [dict get $sizing balance] {, }] um" "p-well junctions of xm1 to xm[dict get $sizing depth] as drawn, [join [lmap well [dict get $sizing wells] {fmt [dict get $well area] 4}] {, }] um2" \
        "charge resistor Rc" "[fmt [expr {[dict get $sizing rc ohms] / 1e6}] 4] MOhm ([dict get $sizing rc width] x [dict get $sizing rc length] um), bounds [fmt [expr {[dict get $sizing rc min] / 1e6}] 3] to [fmt [expr {[dict get $sizing rc max] / 1e6}] 3] MOhm" "re-arm stress below, hold budget above" \
        "supply diode" "emitter-base junctions of [dict get $sizing diode units] [dict get $sizing diode device]" "hv falling 1 us with one junction drop" \
        "driver" "[llength [dict get $sizing driver stages]] inverters, l = [dict get $sizing driver l] um, into [fmt [expr {[dict get $sizing driver load] * 1e15}] 4] fF" "G1 edge and droop at [dict get $sizing binding driver], length for the least vdd standby current"]
    foreach {part size reason} $rows {
        lappend lines "   * - $part" "     - $size" "     - $reason"
    }
    lappend lines ""

    lappend lines "Re-arm time" "-----------" ""
    set rearm [dict get $sizing rearm]
    set longest [rearmed [dict get $sizing simulated] [dict get $rearm simulated]]
    set measured [expr {[dict exists $sizing simulated [lindex $longest 1] rearm_us] ? "measured at most" : "had not settled by the end of its window of"}]
    lappend lines "The re-arm time is the time from the release until out is within [fmt $::belstack::benches::band 3] V of its own held level\
and every drain within [fmt [expr {100 * $::belstack::benches::drain_band}] 3] percent of hv of its own.\
The equations predict [fmt [expr {[dict get $rearm predicted] * 1e6}] 4] us at [dict get $rearm corner],\
and the hold bench $measured [fmt [lindex $longest 0] 4] us, at [lindex $longest 1].\
The re-arm time is the larger of the prediction and the measured time with a margin of [fmt $::belstack::size::rearm_margin 3],\
[fmt [expr {[dict get $rearm simulated] * 1e6}] 4] us, with the resistors as ngspice simulates them.\
The high-resistance poly body has no temperature coefficient in the kit's\
ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's\
resistance to the simulated one over the temperature range, [fmt [dict get $rearm ratio] 4], giving\
[fmt [expr {[dict get $rearm corrected] * 1e6}] 4] us. The benches sample the armed instant at the uncorrected time." ""

    lappend lines "Driver length" "-------------" ""
    lappend lines "The driver's width is sized at each length of the tables for the G1 edge and droop, and the length\
whose standby current from vdd at its worst corner is least is kept. With the trigger low the first stage's nfet and\
the last stage's pfet are off, and the last stage's pfet dominates." ""
    lappend lines ".. list-table:: Predicted standby current by driver length" "   :header-rows: 1" ""
    lappend lines "   * - length (um)" "     - last stage pfet" "     - standby (uA)" "     - at"
    dict for {l candidate} [dict get $sizing driver candidates] {
        lassign $candidate most at wf count
        lappend lines "   * - $l[expr {$l == [dict get $sizing driver l] ? " (kept)" : ""}]" "     - $count x $wf um" "     - [fmt [expr {$most * 1e6}] 3]" "     - $at"
    }
    lappend lines ""

    lappend lines "Confirmation by simulation" "--------------------------" ""
    set passes [dict get $confirm passes]
    set runs [dict get $confirm runs]
    set last [expr {$passes == 1 ? "its first pass, which needed no correction" : "pass $passes, the last"}]
    lappend lines "The figures below are from the runs of \`\`belstack size\`\` in $last\
(hold and fire benches of this sizing on its schematic, with the kit's pw2dn junction diode on each p-well at its drawn area;\
run folders $runs/pass$passes/hold_CORNER and fire_CORNER).\
Each is given as predicted by the equations, then simulated. The leakage with TC is the simulated current with the divider's share\
scaled to the model file's temperature coefficient, and the re-arm time is the one measured after the 50 us on-time.\
The schematic carries neither the drawn discharge path nor its wiring, so the fall is judged as the simulated fall times the\
predicted fall with the path's [fmt [dict get $sizing parasitic ohms] 4] ohm and the wiring over the predicted fall without them;\
the tables give the predicted fall, then that judged fall and, in brackets, the fall simulated on the schematic.\
The fire bench on stack_core extracted with resistance is run by \`\`make study\`\` (tests/cases/extracted_core.tsv)." ""
    set unmet {}
    foreach miss [dict get $confirm unmet] { dict set unmet [lindex $miss 0] $miss }
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - budget" "     - limit" "     - worst simulated" "     - corner" "     - state"
    set simulated [dict get $sizing simulated]
    set hv [dict get $sizing hv]
    foreach {key figure sense limit unit digits} [list \
            fall fall_layout_ps max [expr {[dict get $budget fall] * 1e12}] ps 4 \
            held held_v min [expr {$hv - [dict get $budget held]}] V 5 \
            leakage leakage_tc_ua max [expr {[dict get $budget leakage] * 1e6}] uA 3 \
            stress stress_v max [dict get $budget stress] V 4 \
            spread spread_v max [dict get $budget spread] V 3 \
            discharge on_v max [dict get $budget discharge] V 3 \
            droop droop_v max [dict get $budget droop] V 3 \
            armed armed_v min [dict get $budget armed] V 5] {
        set values {}
        foreach corner [dict get $sizing scopes $key] { dict set values $corner [dict get $simulated $corner $figure] }
        lassign [worst $sense $values] value corner
        set state [expr {[dict exists $unmet $key] ? "missed" : "met"}]
        set shown [expr {$key in {held armed} ? [format %.4f $value] : [fmt $value $digits]}]
        lappend lines "   * - $key" "     - [fmt $limit 4] $unit" "     - $shown $unit" "     - $corner" "     - $state"
    }
    lappend lines ""

    lappend lines "The rows of the specification on the hold and fire benches are judged on the same runs, the fall as above.\
A row over mismatch samples is judged here on its nominal figure at the typical corner, and its statistic is left to the sign-off." ""
    lappend lines ".. list-table:: Rows of the specification" "   :header-rows: 1" ""
    lappend lines "   * - row" "     - figure" "     - limit" "     - worst simulated" "     - corner" "     - state" "     - best over the passes"
    foreach row [dict get $confirm rows] {
        set best [dict get $confirm rows_best "[dict get $row name] [dict get $row bound]"]
        set state [dict get $row state]
        if {[dict get $row stretch]} { append state " (stretch)" }
        if {[dict get $row nominal]} { append state " (nominal)" }
        lappend lines "   * - [dict get $row name]" "     - [dict get $row figure]" \
            "     - [dict get $row bound] [dict get $row limit] [dict get $row unit]" \
            "     - [fmt [dict get $row value] 5] [dict get $row unit]" "     - [dict get $row corner]" "     - $state" \
            "     - [fmt [dict get $best value] 5] at [dict get $best corner] in pass [dict get $best pass]"
    }
    lappend lines ""

    lappend lines ".. list-table:: Predicted and simulated figures" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - fall (ps)" "     - held (V)" "     - leakage with TC (uA)" "     - on (V)" "     - least on-state Vgs (V)" "     - re-arm (us)" "     - vdd standby (uA)"
    dict for {corner figures} [dict get $sizing predicted] {
        set run [dict get $simulated $corner]
        lappend lines "   * - $corner"
        foreach {figure digits} {fall_ps 4 held_v 0 leakage_tc_ua 3 on_v 2 von_v 3 rearm_us 3 standby_ua 3} {
            if {$figure eq "held_v"} {
                lappend lines "     - [format %.4f [dict get $figures $figure]] / [format %.4f [dict get $run $figure]]"
            } elseif {$figure eq "fall_ps"} {
                lappend lines "     - [fmt [dict get $figures fall_ps] 4] / [fmt [dict get $run fall_layout_ps] 4] ([fmt [dict get $run fall_ps] 4])"
            } elseif {$figure eq "rearm_us" && ![dict exists $run rearm_us]} {
                lappend lines "     - [fmt [dict get $figures $figure] $digits] / not settled"
            } else {
                lappend lines "     - [fmt [dict get $figures $figure] $digits] / [fmt [dict get $run $figure] $digits]"
            }
        }
    }
    lappend lines ""

    set depth [dict get $sizing depth]
    lappend lines ".. list-table:: Simulated stress, spread and on-state bias (V)" "   :header-rows: 1" ""
    set columns {stress_op_v stress_rearm_v stress_fall_v stress_rise_v stress_fire_v spread_op_v spread_armed_v spread_window_v armed_v}
    for {set i 2} {$i <= $depth} {incr i} { lappend columns von${i}_v }
    set header [list "   * - corner"]
    foreach column $columns { lappend header "     - [string map {_v {} _ { }} $column]" }
    lappend lines {*}$header
    dict for {corner run} $simulated {
        lappend lines "   * - $corner"
        foreach column $columns { lappend lines "     - [fmt [dict get $run $column] [expr {$column eq "armed_v" ? 5 : 3}]]" }
    }
    lappend lines ""
    lappend lines "The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire,\
in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge\
(|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over\
the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first.\
The armed column is the lower load voltage of the two armed instants." ""

    lappend lines "Discharge edge" "--------------" ""
    lappend lines "The fire bench runs [fmt [expr {[dict get $sizing timing recovery] * 1e9}] 3] ns past the trigger edge, long enough for the clamps\
to bring every gate back under the [fmt [dict get $sizing rating] 3] V rating. Its stress counts |Vds| of every stacked device and\
|Vgs| and |Vgd| of the upper ones, M1's gate being driven between vss and vdd. The peak Vgs is predicted by charge\
on each upper gate, and G1's droop by the charge that the turn-on capacitors pull off it through the last driver stage." ""
    lappend lines ".. list-table:: Predicted and simulated discharge edge" "   :header-rows: 1" ""
    lappend lines "   * - corner" "     - fall (ps)" "     - peak upper Vgs (V)" "     - stress (V)" "     - set by" "     - G1 droop (V)"
    dict for {corner figures} [dict get $sizing predicted] {
        set run [dict get $simulated $corner]
        lassign [stressing $run $depth] value device term
        set vgs [tcl::mathfunc::max {*}[lmap i [range 2 $depth] {dict get $run vgs${i}_v}]]
        lappend lines "   * - $corner" \
            "     - [fmt [dict get $figures fall_ps] 4] / [fmt [dict get $run fall_layout_ps] 4] ([fmt [dict get $run fall_ps] 4])" \
            "     - [fmt [dict get $figures stress_fire_v] 3] / [fmt $vgs 3]" \
            "     - [fmt $value 3]" "     - $term of M$device" \
            "     - [fmt [dict get $figures droop_v] 2] / [fmt [dict get $run droop_v] 2]"
    }
    lappend lines ""
    lappend lines ".. list-table:: Simulated stress of each device over the discharge edge, the term that sets it, and its time above the rating" "   :header-rows: 1" ""
    set header [list "   * - corner"]
    for {set i 1} {$i <= $depth} {incr i} { lappend header "     - M$i" }
    lappend lines {*}$header
    dict for {corner run} $simulated {
        lappend lines "   * - $corner"
        for {set i 1} {$i <= $depth} {incr i} {
            lassign [stressing $run $depth $i] value device term
            lappend lines "     - [fmt $value 3] V ($term), [fmt [dict get $run over${i}_ns] 3] ns"
        }
    }
    lappend lines ""

    set clamp [dict get $sizing clamp]
    set montecarlo [dict get $clamp montecarlo]
    lappend lines "Clamp Monte Carlo" "-----------------" ""
    lappend lines "The clamp was run [dict get $montecarlo samples] times at [dict get $clamp corner] with the kit's mismatch\
(one deck, seed [dict get $confirm seed], each device drawing its own), carrying [fmt [expr {[dict get $clamp current] * 1e6}] 3] uA.\
The longest length whose mean plus three sigma holds the stress budget is taken." ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - size" "     - nominal (V)" "     - mean (V)" "     - sigma (mV)" "     - mean plus 3 sigma (V)"
    lappend lines "   * - [dict get $clamp w] / [dict get $clamp l] um" "     - [fmt [dict get $montecarlo nominal] 4]" \
        "     - [fmt [dict get $montecarlo mean] 4]" "     - [fmt [expr {[dict get $montecarlo sigma] * 1e3}] 3]" \
        "     - [fmt [dict get $montecarlo worst] 4]"
    lappend lines ""

    set missed [missedrows $sizing]
    if {[llength $missed]} {
        lappend lines "Rows missed" "-----------" ""
        lappend lines "The sizing is not written, because these rows of the specification are missed after the last pass." ""
        foreach row $missed {
            set best [dict get $confirm rows_best "[dict get $row name] [dict get $row bound]"]
            lappend lines "* [dict get $row name]: [fmt [dict get $row value] 5] [dict get $row unit] at [dict get $row corner] against [dict get $row bound]\
[dict get $row limit] [dict get $row unit] in the last pass; the best was [fmt [dict get $best value] 5] [dict get $row unit] at [dict get $best corner] in pass [dict get $best pass]."
        }
        lappend lines ""
    }
    if {[llength [dict get $confirm unmet]] || [llength [dict get $confirm stuck]]} {
        lappend lines "Budgets not met" "---------------" ""
        foreach miss [dict get $confirm unmet] {
            lassign $miss key corner value limit
            lassign [dict get $confirm best $key] best_corner best_value best_limit best_pass
            lappend lines "* $key: [fmt $value 4] at $corner against [fmt $limit 4] in the last pass; the best was [fmt $best_value 4] at $best_corner in pass $best_pass."
        }
        foreach reason [dict get $confirm stuck] { lappend lines "* $reason" }
        lappend lines ""
    }
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f [join $lines \n]
    close $f
    file rename -force $path.new $path
    return $path
}
