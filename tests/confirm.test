namespace eval confirmtest {
    variable deck "hold bench\n.control\n  echo \"held_v = \$&held_v\"\n  echo \"rearm_us = \$&rearm_us\"\n.endc\n"
    variable budget {stress 1.55 fall 250e-12 held 0.025 leakage 0.75e-6 spread 0.15 discharge 0.025 droop 0.1 armed 4.965}

    # two corners within budget
    proc simulated {args} {
        set figures {
            tt {fall_ps 140 held_v 4.9999 stress_v 1.35 spread_v 0.02 on_v 0.002 armed_v 4.994 leakage_tc_ua 0.46 droop_v 0.05
                stress_op_v 1.25 stress_rearm_v 1.3 stress_fall_v 1.35 stress_rise_v 1.34 spread_op_v 0.003}
            ss_hot {fall_ps 210 held_v 4.982 stress_v 1.28 spread_v 0.04 on_v 0.0015 armed_v 4.968 leakage_tc_ua 0.52 droop_v 0.06
                stress_op_v 1.25 stress_rearm_v 1.27 stress_fall_v 1.28 stress_rise_v 1.27 spread_op_v 0.024}
        }
        foreach {corner figure value} $args { dict set figures $corner $figure $value }
        return $figures
    }

    proc unmet {figures} {
        variable budget
        ::belstack::confirm::unmet {hv 5.0} $figures $budget {leakage ss_hot}
    }

    # sizing for the corrections
    variable sizing {hv 5.0 device {fingers 15} rc {ohms 6.6e6 min 5.3e6} rearm {simulated 48.7e-6}}
}

# deck names and logs
test confirm-names "the figures are named by the deck's echo lines, and a deck without one is refused" -body {
    list [::belstack::confirm::names $confirmtest::deck] [catch {::belstack::confirm::names "x\n.control\nop\n.endc\n"} message] $message
} -result {{held_v rearm_us} 1 {the deck prints no figure}}

test confirm-parse "each figure is read once from a log" -body {
    ::belstack::confirm::parse "Circuit: hold bench\nheld_v = 4.98257\nnoise = 3\nrearm_us = 4.2e+01\n" {held_v rearm_us}
} -result {held_v 4.98257 rearm_us 4.2e+01}

test confirm-parse-missing "a log without a figure fails" -body {
    ::belstack::confirm::parse "held_v = 4.98257\n" {held_v rearm_us}
} -returnCodes error -result {no rearm_us in the log}

test confirm-parse-garbled "a figure that is not a number fails" -body {
    ::belstack::confirm::parse "held_v = 4,98257\nrearm_us = 42\n" {held_v rearm_us}
} -returnCodes error -result {held_v is '4,98257', not a number}

test confirm-parse-twice "a figure printed twice fails" -body {
    ::belstack::confirm::parse "held_v = 4.9\nrearm_us = 42\nheld_v = 4.8\n" {held_v rearm_us}
} -returnCodes error -result {held_v is printed twice}

test confirm-parse-error "the bench's own error line voids the run" -body {
    ::belstack::confirm::parse "error: an inner node of the block is missing or off its tap at the operating point\n" {held_v}
} -returnCodes error -match glob -result {the bench reports error: an inner node*}

test confirm-parse-guarded "an error line naming a figure stands in for it, in either order of the lines" -body {
    list [::belstack::confirm::parse "held_v = 4.9\nerror: rearm_us: still off at the end\n" {held_v rearm_us}] \
        [::belstack::confirm::parse "error: rearm_us: still off at the end\nheld_v = 4.9\n" {held_v rearm_us}]
} -result {{held_v 4.9 errors {rearm_us {still off at the end}}} {held_v 4.9 errors {rearm_us {still off at the end}}}}

test confirm-parse-guarded-twice "an error line and a value for one figure fail" -body {
    ::belstack::confirm::parse "rearm_us = 42\nerror: rearm_us: still off\nheld_v = 4.9\n" {held_v rearm_us}
} -returnCodes error -result {rearm_us is printed twice}

test confirm-parse-guarded-unknown "an error line naming no figure of the deck voids the run" -body {
    ::belstack::confirm::parse "held_v = 4.9\nrearm_us = 42\nerror: fall_ps: no fall\n" {held_v rearm_us}
} -returnCodes error -result {the bench reports error: fall_ps: no fall}

# budgets against the runs
test confirm-unmet-none "figures inside every budget miss nothing" -body {
    confirmtest::unmet [confirmtest::simulated]
} -result {}

# each budget at its limit
foreach {budget figure inside outside} {
    fall fall_ps 249.9 250.1
    held held_v 4.9751 4.9749
    stress stress_v 1.549 1.551
    spread spread_v 0.149 0.151
    discharge on_v 0.0249 0.0251
    droop droop_v 0.0999 0.1001
    armed armed_v 4.9651 4.9649
} {
    test confirm-unmet-$budget "the $budget budget is missed just past its limit and met just inside it" -body {
        set met [confirmtest::unmet [confirmtest::simulated ss_hot $figure $inside]]
        set missed [lindex [confirmtest::unmet [confirmtest::simulated ss_hot $figure $outside]] 0]
        list $met [lrange $missed 0 2]
    } -result [list {} [list $budget ss_hot $outside]]

    test confirm-unmet-$budget-order "the $budget budget names the worse corner in either order" -body {
        set one [lindex [confirmtest::unmet [confirmtest::simulated tt $figure $outside]] 0 1]
        set two [lindex [confirmtest::unmet [confirmtest::simulated ss_hot $figure $outside]] 0 1]
        list $one $two
    } -result {tt ss_hot}
}

test confirm-unmet-leakage "the leakage budget is judged at its corner alone, just past and inside 0.75 uA" -body {
    list [confirmtest::unmet [confirmtest::simulated ss_hot leakage_tc_ua 0.7499 tt leakage_tc_ua 0.9]] \
        [confirmtest::unmet [confirmtest::simulated ss_hot leakage_tc_ua 0.7501]]
} -result {{} {{leakage ss_hot 0.7501 0.75}}}

test confirm-unmet-missing "a corner without a figure fails" -body {
    set figures [confirmtest::simulated]
    dict unset figures ss_hot spread_v
    confirmtest::unmet $figures
} -returnCodes error -result {no spread_v simulated at ss_hot}

# 250/300/1.05, then 0.9 of it
test confirm-correct-fall "a slow fall tightens the equations' fall target by the ratio of the budget to the figure" -body {
    set first [lindex [::belstack::size::correct {} $confirmtest::sizing [confirmtest::simulated] {{fall ss_hot 300 250}}] 0]
    set second [lindex [::belstack::size::correct {fall 0.9} $confirmtest::sizing [confirmtest::simulated] {{fall ss_hot 300 250}}] 0]
    list [format %.5f [dict get $first fall]] [format %.5f [dict get $second fall]]
} -result {0.79365 0.71429}

# 0.14/0.1 x 1.05
test confirm-correct-droop "a deep G1 droop widens the driver by the ratio of the figure to the budget" -body {
    set next [lindex [::belstack::size::correct {} $confirmtest::sizing [confirmtest::simulated] {{droop ss_hot 0.14 0.1}}] 0]
    format %.3f [dict get $next driver]
} -result 1.470

test confirm-correct-held "a low held level lowers Rc while it is above its floor, and lengthens the devices at the floor" -body {
    set above [lindex [::belstack::size::correct {} $confirmtest::sizing [confirmtest::simulated] {{held ss_hot 4.96 4.975}}] 0]
    set floor [dict replace $confirmtest::sizing rc {ohms 5.3e6 min 5.3e6}]
    set at [lindex [::belstack::size::correct {} $floor [confirmtest::simulated] {{held ss_hot 4.96 4.975}}] 0]
    list [expr {abs([dict get $above rc] - 5.3 / 6.6) < 1e-9}] $at
} -result {1 {length 1}}

test confirm-correct-stress "the stress is answered where it peaks: Rc for re-arm, the balance capacitors for the supply edges" -body {
    set rearm [confirmtest::simulated ss_hot stress_rearm_v 1.6]
    set rise [confirmtest::simulated ss_hot stress_rise_v 1.6]
    set fall [confirmtest::simulated ss_hot stress_fall_v 1.6]
    lmap figures [list $rearm $rise $fall] {
        lindex [::belstack::size::correct {} $confirmtest::sizing $figures {{stress ss_hot 1.6 1.55}}] 0
    }
} -result {{rc 1.3} {balance 1.3} {balance 0.7692307692307692}}

test confirm-correct-conflict "a supply rise at one corner and a supply fall at another pull the balance capacitors both ways, and are reported" -body {
    set figures [confirmtest::simulated ss_hot stress_rise_v 1.6 tt stress_fall_v 1.6]
    ::belstack::size::correct {balance 1.1} $confirmtest::sizing $figures {{stress ss_hot 1.6 1.55} {stress tt 1.6 1.55}}
} -result {{balance 1.1} {{stress: balance would have to grow and shrink at once}}}

test confirm-correct-held-stress "a low held level and re-arm stress pull Rc both ways, and are reported" -body {
    set figures [confirmtest::simulated ss_hot stress_rearm_v 1.6]
    lindex [::belstack::size::correct {} $confirmtest::sizing $figures {{held ss_hot 4.96 4.975} {stress ss_hot 1.6 1.55}}] 1
} -result {{held and stress: rc would have to grow and shrink at once}}

test confirm-correct-held-state "stress and spread in the held state have no correction, and are reported" -body {
    set figures [confirmtest::simulated ss_hot stress_op_v 1.6 ss_hot spread_op_v 0.2]
    ::belstack::size::correct {} $confirmtest::sizing $figures {{stress ss_hot 1.6 1.55} {spread ss_hot 0.2 0.15}}
} -match glob -result {{} {{stress: 1.600 V at ss_hot in the held state*} {spread: 0.200 V at ss_hot in the held state*}}}

test confirm-correct-others "leakage lengthens the divider, discharge the settling resistors, spread and armed level the re-arm time" -body {
    set figures [confirmtest::simulated]
    set leak [lindex [::belstack::size::correct {} $confirmtest::sizing $figures {{leakage ss_hot 0.8 0.75}}] 0]
    set rest [lindex [::belstack::size::correct {} $confirmtest::sizing $figures {{discharge tt 0.03 0.025} {spread tt 0.16 0.15}}] 0]
    list [format %.4f [dict get $leak segment]] [dict get $rest settle] [format %.3g [dict get $rest rearm]]
} -result {1.1200 1.3 6.33e-05}

test confirm-correct-unknown "an unknown budget fails" -body {
    ::belstack::size::correct {} $confirmtest::sizing [confirmtest::simulated] {{noise tt 1 0}}
} -returnCodes error -result {correct: no budget noise}

# hand calculation of the divider share at ff_hot, with the coefficients on the flat body of res_xhigh_po
# alone (models_resistors.spice: tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6, tnom 25, rs = 1700 at res low)
test confirm-leakage-tc "the held current with TC moves only the divider's share, by the body's coefficient" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set corner [::belstack::size::corner $spec ff_hot]
    set length [dict get $sizing divider length]
    set parts [::belstack::passives::resistor_parts sky130 $corner 0.35 $length]
    set flat [::belstack::passives::simulated sky130 $corner 0.35 $length 125]
    set tc1 [expr {-1.47e-3 - 5e-7 * 1700.0}]
    set hot [expr {[dict get $parts body] * (1 + $tc1 * 100 + 2.7e-6 * 100 * 100) + $flat - [dict get $parts body]}]
    set hand [expr {0.5 + (5.0 / (4 * $hot) - 5.0 / (4 * $flat)) * 1e6}]
    set tool [::belstack::confirm::leakage_tc $sizing $corner 0.5]
    list [near $tool $hand 0.002] [expr {$tool > 0.6}]
} -result {1 1}

# runs at the binding corners
set spec [::belstack::spec::read spec/stack_switch.spec]
set sizing [::belstack::size::equations $spec data/gmid]
set bound [lsort -unique [list tt [dict get $sizing binding fall] [dict get $sizing binding hold] [dict get $sizing binding leakage] \
    [dict get $sizing rearm corner] [dict get $sizing gate corner] [dict get $sizing binding discharge]]]
set corners [lmap name $bound {::belstack::size::corner $spec $name}]
set simulated [::belstack::confirm::run $sizing $corners [fresh confirm-runs]]

# a ratio between 0.7 and 1.4 catches a factor of two or a swapped edge; the benches run the schematic,
# so the fall is the one predicted without the drawn path's resistance and the wiring
foreach {figure where} [list fall_ps tt fall_ps [dict get $sizing binding fall] leakage_ua tt leakage_ua [dict get $sizing binding leakage] \
        rearm_us tt rearm_us [dict get $sizing rearm corner]] {
    test confirm-predicted-$figure-$where "predicted $figure at $where against the hold and fire benches" -body {
        set predicted [dict get $sizing predicted $where [expr {$figure eq "fall_ps" ? "fall_bare_ps" : $figure}]]
        set ratio [expr {$predicted / [dict get $simulated $where $figure]}]
        expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "ratio $ratio"}
    } -result within
}

# the least Vgs sets the on-resistance below threshold, so it is held within 5 percent
foreach {figure low high} {on_v 0.7 1.4 von_v 0.95 1.05} {
    foreach where [list tt [dict get $sizing binding discharge]] {
        test confirm-predicted-$figure-$where "predicted $figure at $where against the hold bench" -body {
            set ratio [expr {[dict get $sizing predicted $where $figure] / [dict get $simulated $where $figure]}]
            expr {$ratio > $low && $ratio < $high ? "within" : "ratio $ratio"}
        } -result within
    }
}

# the standby current is compared at the hot corners alone, because at the others the bench's gmin
# conductances outweigh the tables' picoamperes
foreach where {ff_hot ss_hot} {
    test confirm-predicted-standby-$where "predicted vdd standby current at $where against the hold bench" -body {
        if {![dict exists $simulated $where]} {
            set simulated [dict merge $simulated [::belstack::confirm::run $sizing [list [::belstack::size::corner $spec $where]] [fresh confirm-standby-$where] hold]]
        }
        set ratio [expr {[dict get $sizing predicted $where standby_ua] / [dict get $simulated $where standby_ua]}]
        expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "ratio $ratio"}
    } -result within
}

# the clamps bleed a little during the fall, so the peak by charge reads a few percent high
foreach where [list tt [dict get $sizing gate corner]] {
    test confirm-predicted-peak-$where "predicted peak Vgs of the upper devices at $where against the fire bench" -body {
        set run [dict get $simulated $where]
        set vgs [tcl::mathfunc::max {*}[lmap i {2 3 4} {dict get $run vgs${i}_v}]]
        set ratio [expr {[dict get $sizing predicted $where stress_fire_v] / $vgs}]
        expr {$ratio > 0.9 && $ratio < 1.1 ? "within" : "ratio $ratio"}
    } -result within
}

# the droop relation puts the whole collapse charge over the fall time, so it reads high
test confirm-predicted-droop-tt "predicted G1 droop at tt against the fire bench" -body {
    set ratio [expr {[dict get $sizing predicted tt droop_v] / [dict get $simulated tt droop_v]}]
    expr {$ratio > 0.7 && $ratio < 1.6 ? "within" : "ratio $ratio"}
} -result within

test confirm-predicted-held-binding "the held level's distance below hv at its binding corner against the hold bench" -body {
    set corner [dict get $sizing binding hold]
    set ratio [expr {(5.0 - [dict get $sizing predicted $corner held_v]) / (5.0 - [dict get $simulated $corner held_v])}]
    expr {$ratio > 0.7 && $ratio < 1.4 ? "within" : "ratio $ratio"}
} -result within

# at tt the held level sits a fraction of a millivolt below hv, so the level itself is compared.
# The bench reads 0.12 mV low because ngspice's default gmin across each junction of the top device
# adds about 20 pA (4.99997 V with gmin at 1e-21 S, as predicted).
test confirm-predicted-held-tt "the held level at tt against the hold bench, within a millivolt" -body {
    expr {abs([dict get $sizing predicted tt held_v] - [dict get $simulated tt held_v]) < 1e-3}
} -result 1

test confirm-stress-windows "stress_v of the hold bench is the largest of its four windows" -body {
    set run [dict get $simulated tt]
    expr {[dict get $run stress_v] == max([dict get $run stress_op_v], [dict get $run stress_rearm_v], [dict get $run stress_fall_v], [dict get $run stress_rise_v])}
} -result 1

unset spec sizing bound corners simulated

test confirm-length-end "a length correction past the longest table length takes the longest, where this block's fall budget refuses it" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set lengths [dict get [::belstack::table::load data/gmid/[::belstack::tables::name nfet_01v8 [::belstack::size::typical $spec]].tsv] axes l]
    ::belstack::size::equations $spec data/gmid [list length [llength $lengths]]
} -returnCodes error -match glob -result {*the budgets conflict: fall_time*}

# the hold bench's check of the taps at the operating point, tripped by a 1 kOhm from d1 to hv in the block
test confirm-bench-error "a bench's own error line is reported as the bench's, with its corner and run folder" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set text [::belstack::netlist::text $sizing]
    dict set sizing netlist [string map [list "\n.ends stack_switch" "\nrtied d1 hv 1k\n.ends stack_switch"] $text]
    set folder [fresh confirm-bench-error]
    set status [catch {::belstack::confirm::run $sizing [list [::belstack::size::corner $spec tt]] $folder hold} message]
    list $status [string match "the hold bench at tt: the bench reports error: an inner node of the block is missing or off its tap at the operating point (run folder [file join $folder hold_tt])" $message] \
        [string match "*ngspice failed*" $message]
} -result {1 1 0}

test confirm-run-only "a run of one bench leaves both benches as the default of the next" -body {
    set before $::belstack::confirm::benches
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set runs [::belstack::confirm::run $sizing [list [::belstack::size::typical $spec]] [fresh confirm-only] hold]
    list [dict exists $runs tt held_v] [dict exists $runs tt fall_ps] [expr {$::belstack::confirm::benches eq $before}] $before
} -result {1 0 1 {hold fire}}

# rows of the specification judged on the simulated figures
namespace eval confirmtest {
    # every figure of a row, inside its row at all seven corners
    proc rowfigures {args} {
        set figures {}
        foreach corner {tt ss_hot ss_cold ff_hot ff_cold sf fs} {
            dict set figures $corner {stress_v 1.4 spread_v 0.02 fall_layout_ps 200 fall_ps 150 leakage_ua 0.5 stress_fire_v 2.0
                held_v 4.99 on_v 0.002 armed_v 4.98}
        }
        foreach {corner figure value} $args { dict set figures $corner $figure $value }
        return $figures
    }

    proc states {figures} {
        set spec [::belstack::spec::read spec/stack_switch.spec]
        lmap row [::belstack::size::judge $spec $figures] {
            if {[dict get $row state] eq "met"} continue
            list [dict get $row name] [dict get $row corner] [dict get $row value] [dict get $row stretch]
        }
    }
}

test confirm-rows-met "figures inside every row miss none but the stretch row stress_fire" -body {
    confirmtest::states [confirmtest::rowfigures]
} -result {{stress_fire ff_cold 2.0 1}}

test confirm-rows-past "a figure just past its row is missed at its corner, in either order of two corners" -body {
    list [confirmtest::states [confirmtest::rowfigures ss_hot held_v 4.9499 ff_cold held_v 4.9498]] \
        [confirmtest::states [confirmtest::rowfigures ss_hot held_v 4.9498 ff_cold held_v 4.9499]] \
        [confirmtest::states [confirmtest::rowfigures ff_hot leakage_ua 1.0001]]
} -result {{{stress_fire ff_cold 2.0 1} {hold_level ff_cold 4.9498 0}} {{stress_fire ff_cold 2.0 1} {hold_level ss_hot 4.9498 0}} {{leakage ff_hot 1.0001 0} {stress_fire ff_cold 2.0 1}}}

test confirm-rows-inside "a figure on its limit meets the row; the leakage row is judged at ff_hot alone" -body {
    confirmtest::states [confirmtest::rowfigures ss_hot held_v 4.95 ss_cold leakage_ua 5.0 tt fall_layout_ps 500 tt fall_ps 600]
} -result {{stress_fire ff_cold 2.0 1}}

test confirm-rows-spread-nominal "vds_spread, a row over mismatch samples, is judged on the nominal spread at tt alone" -body {
    list [confirmtest::states [confirmtest::rowfigures ss_cold spread_v 0.26]] [confirmtest::states [confirmtest::rowfigures tt spread_v 0.26]]
} -result {{{stress_fire ff_cold 2.0 1} {spread_corners ss_cold 0.26 1}} {{vds_spread tt 0.26 0} {stress_fire ff_cold 2.0 1} {spread_corners tt 0.26 1}}}

test confirm-rows-missing "a figure missing at a corner fails, naming the row" -body {
    set figures [confirmtest::rowfigures]
    dict unset figures sf on_v
    confirmtest::states $figures
} -returnCodes error -result {size: no on_v simulated at sf for the row discharge_level}

test confirm-rows-garbled "a figure that is not a number fails" -body {
    confirmtest::states [confirmtest::rowfigures fs armed_v 4.9x]
} -returnCodes error -match glob -result {worst: fs has no finite number*}

test confirm-rows-best "the best figure of a row over the passes is kept with its pass, a worse or equal later pass leaving it" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set best [::belstack::size::bestrows {} [::belstack::size::judge $spec [confirmtest::rowfigures ss_hot held_v 4.93]] 1]
    set best [::belstack::size::bestrows $best [::belstack::size::judge $spec [confirmtest::rowfigures ss_hot held_v 4.94]] 2]
    set best [::belstack::size::bestrows $best [::belstack::size::judge $spec [confirmtest::rowfigures ss_hot held_v 4.92 tt stress_v 1.3]] 3]
    list [dict get $best "hold_level min" value] [dict get $best "hold_level min" pass] [dict get $best "stress_off max" value] [dict get $best "stress_off max" pass]
} -result {4.94 2 1.4 1}
