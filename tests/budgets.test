namespace eval budgettest {
    variable spec [::belstack::spec::read spec/stack_switch.spec]
    variable budget {held 0.025 leakage 0.75e-6 discharge 0.025 armed 4.965}
    variable scopes {held {tt ff_hot} leakage {tt ff_hot} discharge {tt ff_hot} armed {tt ff_hot}}

    # rows of a changed spec
    proc rows {name args} {
        set out [tightened $name {*}$args]
        ::belstack::size::rows [::belstack::spec::read [file join $out tight.spec]]
    }

    # two corners within budget
    proc predicted {args} {
        set figures {
            tt {held_v 4.99998 leakage_tc_ua 0.46 on_v 0.0023 von_v 0.63}
            ff_hot {held_v 4.9914 leakage_tc_ua 0.68 on_v 0.0016 von_v 0.57}
        }
        foreach {corner figure value} $args { dict set figures $corner $figure $value }
        return $figures
    }

    # refusals on fixed budgets
    proc refusals {predicted {changes {}} {within {}}} {
        variable budget
        variable scopes
        ::belstack::size::refusals $predicted [dict merge $budget $changes] [dict merge $scopes $within] 5.0
    }

    # conflicts of a changed spec
    proc conflicts {name args} {
        set out [tightened $name {*}$args]
        if {[catch {::belstack::size::equations [::belstack::spec::read [file join $out tight.spec]] data/gmid} message]} {
            return $message
        }
        return {}
    }
}

test budgets-rows-units "each row's bound is taken in SI units from its own unit" -body {
    set rows [::belstack::size::rows $budgettest::spec]
    list [dict get $rows fall_time max] [dict get $rows leakage max] [dict get $rows mcml_offset min] \
        [dict get $rows jitter_ratio max] [dict get $rows armed_level min]
} -result {5e-10 1e-6 -0.015 0.5 4.95}

test budgets-rows-nanoamperes "a leakage row of 1000 nA gives the budget of a row of 1 uA" -body {
    set rows [budgettest::rows budgets-nanoamperes leakage "max = 1.0" "max = 1000" leakage {unit = "uA"} {unit = "nA"}]
    set budget [::belstack::size::budgets $budgettest::spec $rows]
    list [format %.4g [dict get $rows leakage max]] [format %.4g [dict get $budget leakage]]
} -result {1e-06 7.5e-07}

test budgets-rows-unit-unknown "a row in a unit that is not a voltage, current or time is refused" -body {
    budgettest::rows budgets-unit-unknown leakage {unit = "uA"} {unit = "furlong"}
} -returnCodes error -result {size: the row leakage has the unit 'furlong', which is not a voltage, current or time}

test budgets-rows-garbled "a row's bound that is not a number is refused" -body {
    budgettest::rows budgets-garbled fall_time "max = 500" {max = "lots"}
} -returnCodes error -result {size: the row fall_time has 'lots', not a number}

test budgets-rows-corners "a row with corners holds at those alone, one without at every corner" -body {
    set rows [::belstack::size::rows $budgettest::spec]
    list [::belstack::size::scope $budgettest::spec $rows leakage] [llength [::belstack::size::scope $budgettest::spec $rows fall]]
} -result {ff_hot 7}

test budgets-rows-corner-unknown "a row naming a corner that the spec lacks is refused" -body {
    budgettest::rows budgets-corner-unknown leakage {corners = ["ff_hot"]} {corners = ["ff_warm"]}
} -returnCodes error -result {size: the row leakage names the corner ff_warm, which the spec lacks}

test budgets-armed "the armed budget is 15 mV above its row, and the report lists it" -body {
    set budget [::belstack::size::budgets $budgettest::spec [::belstack::size::rows $budgettest::spec]]
    format %.4f [dict get $budget armed]
} -result 4.9650

test budgets-longest "the longest length within the limit is kept, in either order" -body {
    list [::belstack::size::longest {4 1.551 1 1.549} 1.55] [::belstack::size::longest {1 1.549 4 1.551} 1.55] \
        [::belstack::size::longest {4 1.549 1 1.551} 1.55] [::belstack::size::longest {1 1.551 4 1.549} 1.55] \
        [::belstack::size::longest {4 1.551 1 1.552} 1.55]
} -result {1 1 4 4 {}}

test budgets-longest-garbled "a length or value that is not a number is refused" -body {
    list [catch {::belstack::size::longest {4 NaN} 1.55}] [catch {::belstack::size::longest {x 1.0} 1.55}]
} -result {1 1}

test budgets-refusals-none "predicted figures inside every budget refuse nothing" -body {
    budgettest::refusals [budgettest::predicted]
} -result {}

# the held case lowers the armed budget, whose refusal would otherwise come at the same level
foreach {budget figure inside outside changes says} {
    held held_v 4.9751 4.9749 {armed 4.9} hold_level
    leakage leakage_tc_ua 0.7499 0.7501 {} leakage
    discharge on_v 0.0249 0.0251 {} discharge_level
    armed held_v 4.9801 4.9799 {armed 4.97} armed_level
} {
    test budgets-refusals-$budget "the $budget refusal just past its limit, not just inside it" -body {
        set met [budgettest::refusals [budgettest::predicted ff_hot $figure $inside] $changes]
        set missed [budgettest::refusals [budgettest::predicted ff_hot $figure $outside] $changes]
        list [llength $met] [llength $missed] [string match "$says: *ff_hot*" [lindex $missed 0]]
    } -result {0 1 1}

    test budgets-refusals-$budget-order "the $budget refusal names the worse corner in either order" -body {
        set one [budgettest::refusals [budgettest::predicted tt $figure $outside] $changes]
        set two [budgettest::refusals [budgettest::predicted ff_hot $figure $outside] $changes]
        list [string match "*at tt*" [lindex $one 0]] [string match "*at ff_hot*" [lindex $two 0]]
    } -result {1 1}
}

test budgets-refusals-scope "leakage outside its row's corners refuses nothing" -body {
    budgettest::refusals [budgettest::predicted tt leakage_tc_ua 0.9] {} {leakage ff_hot}
} -result {}

test budgets-refusals-missing "a corner of a budget without its predicted figure fails" -body {
    set predicted [budgettest::predicted]
    dict unset predicted ff_hot on_v
    budgettest::refusals $predicted
} -returnCodes error -result {no on_v predicted at ff_hot}

# hand calculation of the row: armed at the least predicted held level less the 10 mV re-arm band and the
# 15 mV armed margin
set sizing [::belstack::size::equations $budgettest::spec data/gmid]
set on [lindex [::belstack::size::worst max [dict map {corner figures} [dict get $sizing predicted] {dict get $figures on_v}]] 0]
set held [lindex [::belstack::size::worst min [dict map {corner figures} [dict get $sizing predicted] {dict get $figures held_v}]] 0]
foreach {name row old value says} [list \
        armed armed_level "min = 4.95" [expr {$held - 0.01 - 0.015}] armed_level] {
    test budgets-equations-$name "the equations refuse a $row row just past the predicted figure, and take one just inside it" -body {
        set sense [expr {$name eq "armed" ? -1 : 1}]
        set met [budgettest::conflicts budgets-$name-inside $row $old "[lindex $old 0] = [format %.8g [expr {$value * (1 + $sense * 1e-3)}]]"]
        set missed [budgettest::conflicts budgets-$name-outside $row $old "[lindex $old 0] = [format %.8g [expr {$value * (1 - $sense * 1e-3)}]]"]
        list $met [string match "*the budgets conflict: $says:*" $missed]
    } -result {{} 1}
}

# the discharge row: one just past the first predicted on_v over its margin of 0.5 is met by raising Rc and
# then the settling resistors, and the refusal comes at the least on_v that those steps reach, which a far
# row's refusal names to three digits, so the cases lie 1 percent either side of it
test budgets-equations-discharge "a discharge_level row just past the first predicted figure is taken with a higher Rc, and one just past the least figure that the steps reach is refused" -body {
    set row [expr {$on / 0.5}]
    set first [budgettest::conflicts budgets-discharge-first discharge_level "max = 0.05" "max = [format %.8g [expr {$row * 0.999}]]"]
    set far [budgettest::conflicts budgets-discharge-far discharge_level "max = 0.05" "max = [format %.8g [expr {$row * 0.01}]]"]
    if {![regexp {discharge_level: (\S+) V predicted} $far -> least]} { error "no discharge_level refusal: $far" }
    set inside [budgettest::conflicts budgets-discharge-inside discharge_level "max = 0.05" "max = [format %.8g [expr {$least / 0.5 * 1.01}]]"]
    set missed [budgettest::conflicts budgets-discharge-outside discharge_level "max = 0.05" "max = [format %.8g [expr {$least / 0.5 * 0.99}]]"]
    list $first [expr {$least < $on}] $inside [string match "*the budgets conflict: discharge_level:*" $missed]
} -result {{} 1 {} 1}
unset sizing on held

# 15 mV over the row, or 0.3 of the row's distance below hv where that is less
foreach {hv level armed} {2.5 2.475 2.4825 5.0 4.95 4.965 8.0 7.92 7.935} {
    test budgets-armed-$hv "the armed budget of the scaled spec at $hv V is $armed V" -body {
        set out [fresh budgets-armed-$hv]
        exec tclsh tests/cases/scaled_spec.tcl $hv 1 armed $out
        set spec [::belstack::spec::read [file join $out armed.spec]]
        format %.4f [dict get [::belstack::size::budgets $spec [::belstack::size::rows $spec]] armed]
    } -result [format %.4f $armed]
}

test budgets-armed-share "the two armed margins just either side of their crossing at a 50 mV row distance" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set rows [::belstack::size::rows $spec]
    set result {}
    foreach level {4.9501 4.9499} {
        dict set rows armed_level min $level
        lappend result [format %.6f [expr {[dict get [::belstack::size::budgets $spec $rows] armed] - $level}]]
    }
    set result
} -result {0.014970 0.015000}
