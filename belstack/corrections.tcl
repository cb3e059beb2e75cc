# a corner that had not settled by the end of the bench's re-arm window counts as the whole window
proc ::belstack::size::rearmed {simulated rearm} {
    set times {}
    dict for {corner figures} $simulated {
        if {[dict exists $figures rearm_us]} {
            dict set times $corner [dict get $figures rearm_us]
        } elseif {[dict exists $figures errors rearm_us]} {
            dict set times $corner [expr {$::belstack::benches::window * $rearm * 1e6}]
        } else {
            error "no rearm_us simulated at $corner"
        }
    }
    worst max $times
}

# peak stress window
proc ::belstack::size::window {figures} {
    set values {}
    foreach name {op rearm fall rise} {
        if {![dict exists $figures stress_${name}_v]} { error "no stress_${name}_v simulated" }
        dict set values $name [dict get $figures stress_${name}_v]
    }
    lindex [worst max $values] 1
}

# corrections for missed budgets
proc ::belstack::size::correct {adjust sizing simulated missed} {
    variable fall_room
    variable step
    set hv [dict get $sizing hv]
    set wants {}
    set stuck {}
    foreach miss $missed {
        lassign $miss budget corner value limit
        set figures [dict get $simulated $corner]
        switch -- $budget {
            fall {
                dict set adjust fall [expr {[adjusted $adjust fall 1.0] * $limit / $value / $fall_room}]
            }
            droop {
                dict set adjust driver [expr {[adjusted $adjust driver 1.0] * $value / $limit * $fall_room}]
            }
            held {
                set rc [dict get $sizing rc ohms]
                set floor [dict get $sizing rc min]
                if {$rc > $floor * (1.0 + 1e-6)} {
                    set scale [expr {max($floor / $rc, ($hv - $limit) / ($hv - $value) / $step)}]
                    dict lappend wants rc [list down $budget $scale]
                } else {
                    dict set adjust length [expr {[adjusted $adjust length 0] + 1}]
                }
            }
            leakage {
                dict set adjust segment [expr {[adjusted $adjust segment 1.0] * $value / $limit * $fall_room}]
            }
            stress {
                switch -- [window $figures] {
                    rearm { dict lappend wants rc [list up $budget $step] }
                    rise { dict lappend wants balance [list up $budget $step] }
                    fall { dict lappend wants balance [list down $budget [expr {1.0 / $step}]] }
                    op { lappend stuck "stress: [format %.3f $value] V at $corner in the held state, which no size here moves" }
                }
            }
            spread {
                if {![dict exists $figures spread_op_v]} { error "no spread_op_v simulated at $corner" }
                if {[dict get $figures spread_op_v] > $limit} {
                    lappend stuck "spread: [format %.3f [dict get $figures spread_op_v]] V at $corner in the held state, which the re-arm time does not move"
                } else {
                    dict set adjust rearm [expr {[dict get $sizing rearm simulated] * $step}]
                }
            }
            discharge {
                dict set adjust settle [expr {[adjusted $adjust settle 1.0] * $step}]
            }
            armed {
                dict set adjust rearm [expr {[dict get $sizing rearm simulated] * $step}]
            }
            default { error "correct: no budget $budget" }
        }
    }
    dict for {part asks} $wants {
        set ways [lsort -unique [lmap ask $asks {lindex $ask 0}]]
        if {[llength $ways] > 1} {
            lappend stuck "[join [lsort -unique [lmap ask $asks {lindex $ask 1}]] { and }]: $part would have to grow and shrink at once"
            continue
        }
        set scale [lindex $asks 0 2]
        foreach ask $asks {
            set scale [expr {[lindex $ways 0] eq "up" ? max($scale, [lindex $ask 2]) : min($scale, [lindex $ask 2])}]
        }
        dict set adjust $part [expr {[adjusted $adjust $part 1.0] * $scale}]
    }
    list $adjust $stuck
}

# longest length within a limit
proc ::belstack::size::longest {values limit} {
    set chosen ""
    dict for {l value} $values {
        if {![::belstack::units::number $l] || ![::belstack::units::number $value]} {
            error "longest: '$l' -> '$value' is not a length and a value"
        }
        if {$value <= $limit && ($chosen eq "" || $l > $chosen)} { set chosen $l }
    }
    return $chosen
}

# clamp length by Monte Carlo
proc ::belstack::size::clampcheck {spec sizing lengths folder} {
    variable clamp_samples
    variable clamp_seed
    set clamp [dict get $sizing clamp]
    set corner [corner $spec [dict get $clamp corner]]
    set runs [::belstack::clamp::montecarlo [dict get $sizing kit] $corner $lengths [dict get $clamp w] \
        [dict get $clamp current] $clamp_samples $clamp_seed $folder]
    set chosen [longest [dict map {l run} $runs {dict get $run worst}] [dict get $sizing budgets stress]]
    list $chosen $runs
}

# the block's rows on the hold and fire benches against the simulated figures, the fall as judged with
# the drawn path; a row over mismatch samples is judged on its nominal figure at the typical corners
proc ::belstack::size::judge {spec simulated} {
    set block [dict get $spec block]
    set all [lmap corner [dict get $spec corners] {dict get $corner name}]
    set typical {}
    foreach corner [dict get $spec corners] {
        if {[dict get $corner process] eq "tt"} { lappend typical [dict get $corner name] }
    }
    set judged {}
    foreach row [::belstack::limits::rows [dict get $spec limits]] {
        if {[dict exists $row cell] && [dict get $row cell] ne $block} continue
        set name [dict get $row name]
        if {![dict exists $row figure] || ![regexp {^(hold|fire)\.(\w+)$} [dict get $row figure] -> bench figure]} continue
        if {$bench eq "fire" && $figure in {stress_v fall_ps}} {
            set figure [dict get {stress_v stress_fire_v fall_ps fall_layout_ps} $figure]
        }
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
        } elseif {[dict exists $row samples]} {
            set corners $typical
        } else {
            set corners $all
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        foreach {bound sense} {max max min min} {
            if {![dict exists $row $bound]} continue
            set limit [dict get $row $bound]
            if {![::belstack::units::number $limit]} { error "size: the row $name has $bound '$limit', not a number" }
            set values {}
            foreach corner $corners {
                if {![dict exists $simulated $corner $figure]} { error "size: no $figure simulated at $corner for the row $name" }
                dict set values $corner [dict get $simulated $corner $figure]
            }
            lassign [worst $sense $values] value at
            set state [expr {($sense eq "max" ? $value > $limit : $value < $limit) ? "missed" : "met"}]
            lappend judged [dict create name $name figure [dict get $row figure] simulated $figure bound $bound limit $limit unit $unit value $value corner $at \
                state $state stretch $stretch nominal [dict exists $row samples]]
        }
    }
    return $judged
}

# the best figure of each row over the passes
proc ::belstack::size::bestrows {best judged pass} {
    foreach row $judged {
        set key "[dict get $row name] [dict get $row bound]"
        set value [dict get $row value]
        if {[dict exists $best $key]} {
            set kept [dict get $best $key value]
            if {[dict get $row bound] eq "max" ? $value >= $kept : $value <= $kept} continue
        }
        dict set best $key [dict merge $row [dict create pass $pass]]
    }
    return $best
}

# rows missed after the last pass that gate the block, the stretch rows left out
proc ::belstack::size::missedrows {sizing} {
    set missed {}
    foreach row [dict get $sizing confirm rows] {
        if {[dict get $row state] eq "missed" && ![dict get $row stretch]} { lappend missed $row }
    }
    return $missed
}

# sizing with bench corrections
proc ::belstack::size::size {spec folder runs} {
    variable passes
    variable rearm_margin
    set block [dict get $spec block]
    set adjust {}
    set sizing [equations $spec $folder $adjust]
    set budget [dict get $sizing budgets]
    set rows [rows $spec]

    # clamp length
    set lengths [dict get [::belstack::table::load [file join $folder [::belstack::tables::name nfet_01v8 [corner $spec [dict get $sizing clamp corner]]].tsv]] axes l]
    lassign [clampcheck $spec $sizing $lengths [file join $runs clamp]] chosen montecarlo
    if {$chosen eq ""} {
        refuse $block [list "clamp: no length of a [dict get $sizing clamp w] um finger holds [dict get $budget stress] V with three sigma of mismatch at [dict get $sizing clamp corner]"]
    }
    if {$chosen != [dict get $sizing clamp l]} {
        dict set adjust clamp $chosen
        set sizing [equations $spec $folder $adjust]
    }

    set best {}
    set rowbest {}
    set stuck {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set simulated [::belstack::confirm::run $sizing [dict get $spec corners] [file join $runs pass$pass]]
        foreach corner [dict get $spec corners] {
            set name [dict get $corner name]
            dict set simulated $name leakage_tc_ua [::belstack::confirm::leakage_tc $sizing $corner [dict get $simulated $name leakage_ua]]
        }
        # the benches run the schematic, so the fall is judged as the drawn path and the wiring would make it:
        # the simulated fall times the predicted fall with them over the predicted fall without
        set judged {}
        foreach corner [dict get $spec corners] {
            set name [dict get $corner name]
            set layout [expr {[dict get $simulated $name fall_ps] * [dict get $sizing predicted $name fall_ps] / [dict get $sizing predicted $name fall_bare_ps]}]
            dict set simulated $name fall_layout_ps $layout
            dict set judged $name [dict replace [dict get $simulated $name] fall_ps $layout]
        }
        set missed [::belstack::confirm::unmet $sizing $judged $budget [dict get $sizing scopes]]
        set rowstates [judge $spec $simulated]
        set rowbest [bestrows $rowbest $rowstates $pass]
        # best missed figures
        foreach miss $missed {
            lassign $miss name corner value limit
            set upper [expr {$name ni {held armed}}]
            if {![dict exists $best $name] || ($upper ? $value < [lindex [dict get $best $name] 1] : $value > [lindex [dict get $best $name] 1])} {
                dict set best $name [list $corner $value $limit $pass]
            }
        }

        # the benches never use less than the simulated re-arm time with its margin, and a corner whose
        # re-arm outlasts the bench's window asks for at least that window
        set longest [lindex [rearmed $simulated [dict get $sizing rearm simulated]] 0]
        set needed [expr {$rearm_margin * $longest * 1e-6}]
        set short [expr {$needed > [dict get $sizing rearm simulated] * (1.0 + 1e-6)}]
        if {!$short && ![llength $missed]} break
        if {$pass == $passes} break

        lassign [correct $adjust $sizing $simulated $missed] next stuck
        if {$short} { dict set next rearm [expr {max([adjusted $next rearm 0.0], $needed)}] }
        if {$next eq $adjust} break

        # a correction that the equations refuse ends the passes on the last sizing that ran
        if {[catch {equations $spec $folder $next} candidate options]} {
            if {[dict get $options -errorcode] ne {BELSTACK SIZE}} { return -options $options $candidate }
            lappend stuck "the next correction ([join [dict keys $next] {, }]) is refused: $candidate"
            break
        }
        set adjust $next
        set sizing $candidate
    }
    if {$short} {
        lappend stuck "re-arm: the benches used [format %.4g [expr {[dict get $sizing rearm simulated] * 1e6}]] us, short of [format %.3g $rearm_margin] times the longest simulated, [format %.4g [expr {$needed * 1e6}]] us, when the passes ran out"
    }
    dict set sizing simulated $simulated
    dict set sizing clamp montecarlo [dict get $montecarlo [dict get $sizing clamp l]]
    dict set sizing confirm [dict create passes $pass unmet $missed stuck $stuck best $best \
        rearm_needed $needed runs $runs samples $::belstack::size::clamp_samples seed $::belstack::size::clamp_seed \
        rows $rowstates rows_best $rowbest]
    return $sizing
}
