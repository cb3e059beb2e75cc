# worst corner pick
test size-worst-max "the largest value is picked in either order" -body {
    list [::belstack::size::worst max {tt 1.0 ss_hot 2.0}] [::belstack::size::worst max {ss_hot 2.0 tt 1.0}]
} -result {{2.0 ss_hot} {2.0 ss_hot}}

test size-worst-min "the least value is picked in either order" -body {
    list [::belstack::size::worst min {tt 1.0 ss_hot 2.0}] [::belstack::size::worst min {ss_hot 2.0 tt 1.0}]
} -result {{1.0 tt} {1.0 tt}}

test size-worst-close "values a part in a million apart are told apart" -body {
    list [lindex [::belstack::size::worst max {a 1.000001 b 1.0}] 1] [lindex [::belstack::size::worst max {b 1.0 a 1.000001}] 1]
} -result {a a}

test size-worst-tie "equal values go to the same corner in either order" -body {
    list [::belstack::size::worst max {tt 1.0 sf 1.0}] [::belstack::size::worst max {sf 1.0 tt 1.0}]
} -result {{1.0 sf} {1.0 sf}}

test size-worst-empty "no values is refused" -body {
    ::belstack::size::worst max {}
} -returnCodes error -result {worst: no values}

test size-worst-garbled "a value that is not a number is refused" -body {
    ::belstack::size::worst max {tt 1.0 ss_hot 2,0}
} -returnCodes error -match glob -result {*ss_hot has no finite number*}

test size-worst-nan "a value that is not a finite number is refused in either order" -body {
    set result {}
    foreach values {{a NaN b 1.0} {b 1.0 a NaN} {a Inf b 1.0} {b 1.0 a -Inf}} {
        lappend result [catch {::belstack::size::worst max $values}] [catch {::belstack::size::worst min $values}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test size-worst-sense "a sense other than max or min is refused" -body {
    ::belstack::size::worst most {tt 1.0}
} -returnCodes error -match glob -result {*sense must be max or min*}

# equations on the spec
set sizing [::belstack::size::equations [::belstack::spec::read spec/stack_switch.spec] data/gmid]

# corners and bindings
test size-corner-order "every size and binding corner is the same with the corners listed in reverse" -body {
    set reversed [::belstack::size::equations [::belstack::spec::read tests/cases/size_reversed.spec] data/gmid]
    set differ {}
    foreach key {depth finger device divider settle rc clamp turn_on gate_caps gate balance wells diode driver rearm binding timing rating} {
        if {[dict get $sizing $key] ne [dict get $reversed $key]} { lappend differ $key }
    }
    dict for {corner figures} [dict get $sizing predicted] {
        if {$figures ne [dict get $reversed predicted $corner]} { lappend differ $corner }
    }
    set differ
} -result {}

test size-bindings "each budget binds at the corner where its figure is worst" -body {
    set binding [dict get $sizing binding]
    list [dict get $binding fall] [dict get $binding leakage] [dict get $sizing clamp corner]
} -result {ss_hot ff_hot ss_cold}

test size-stack "four devices of equal length for a 5.0 V supply" -body {
    list [dict get $sizing depth] [dict get $sizing device l] [expr {[dict get $sizing rc min] < [dict get $sizing rc ohms] && [dict get $sizing rc ohms] < [dict get $sizing rc max]}]
} -result {4 0.15 1}

# hand calculation of the divider current at ff_hot, with the coefficients on the flat body of
# res_xhigh_po alone (models_resistors.spice: resbody tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6,
# tnom = 25, rs = 2000 - 300 at res low in parameters_res_low.spice)
test size-divider-current "predicted hot-corner divider current against a hand calculation with the body's temperature coefficient" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set corner [::belstack::size::corner $spec ff_hot]
    set parts [::belstack::passives::resistor_parts sky130 $corner 0.35 [dict get $sizing divider length]]
    set simulated [::belstack::passives::simulated sky130 $corner 0.35 [dict get $sizing divider length] 125]
    set head [expr {$simulated - [dict get $parts body]}]
    set tc1 [expr {-1.47e-3 - 5e-7 * 1700.0}]
    set hot [expr {[dict get $parts body] * (1 + $tc1 * 100 + 2.7e-6 * 100 * 100) + $head}]
    set leak [expr {[dict get $sizing predicted ff_hot leakage_ua] * 1e-6 - 5.0 / (4 * [dict get $parts body] + 8 * [dict get $parts head])}]
    set hand [expr {(5.0 / (4 * $hot) + $leak) * 1e6}]
    set tool [dict get $sizing predicted ff_hot leakage_tc_ua]
    list [near $tool $hand 0.01] [expr {$tool > [dict get $sizing predicted ff_hot leakage_ua] * 1.2}]
} -result {1 1}

# hand calculation of the corrected re-arm time: at -40 C with res high (rs = 2300) the body's factor is
# 1 + tc1*(-65) + 2.7e-6*65^2, and the longest resistor carries the largest ratio
test size-rearm-corrected "the corrected re-arm time is the simulated one times the body's cold ratio" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set corner [::belstack::size::corner $spec ss_cold]
    set length [dict get $sizing settle length]
    set parts [::belstack::passives::resistor_parts sky130 $corner 0.35 $length]
    set simulated [::belstack::passives::simulated sky130 $corner 0.35 $length -40]
    set head [expr {$simulated - [dict get $parts body]}]
    set tc1 [expr {-1.47e-3 - 5e-7 * 2300.0}]
    set cold [expr {[dict get $parts body] * (1 + $tc1 * -65 + 2.7e-6 * 65 * 65) + $head}]
    set hand [expr {$cold / $simulated}]
    set rearm [dict get $sizing rearm]
    list [near [expr {[dict get $rearm corrected] / [dict get $rearm simulated]}] $hand 0.002] [expr {$hand > 1.1}]
} -result {1 1}

# refused specs
foreach {case says} {
    big_load {fall_time: 250 ps needs more than 1000.0 um}
    high_hv {stress_off: 20.0 V needs 13 devices}
} {
    test size-refused-$case "size_$case is refused with the budgets that conflict, and nothing is written" -body {
        set out [fresh size-$case]
        lassign [belstack size tests/cases/size_$case.spec --out $out --report [file join $out report.rst]] status output
        list $status [string match "*the budgets conflict*$says*" $output] [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

test size-small-load "size_small_load's Rc bounds leave room, the re-arm bound under the hold bound" -body {
    set small [::belstack::size::equations [::belstack::spec::read tests/cases/size_small_load.spec] data/gmid]
    set rc [dict get $small rc]
    expr {[dict get $rc min] < [dict get $rc ohms] && [dict get $rc ohms] < [dict get $rc max]}
} -result 1


# a hold_level row of 4.999 V leaves a hold budget of half a millivolt, which no Rc above the re-arm bound meets
test size-refused-hold "a spec whose hold budget cannot be met is refused, naming the hold budget" -body {
    set out [tightened size-refused-hold hold_level "min = 4.95" "min = 4.999"]
    lassign [belstack size [file join $out tight.spec] --out [file join $out size] --report [file join $out size report.rst]] status output
    list $status [string match "*the budgets conflict*hold budget of 0.0005 V*" $output] [file exists [file join $out size]]
} -result {1 1 0}

# a vds_spread row of 0.13 V leaves a spread budget of 0.03 V
# with the drawn p-wells one longer re-arm time left the spread 2.7 mV past its budget at ss_cold, and a
# second one met it in the third pass
# a listed miss (belstack:test:size_corrected in tests/misses.tsv), since with the stack of 23 fingers that
# the drawn path asks for the four passes end with the spread at 0.0341 V against 0.03 V at ss_hot
test size-corrected "a spread budget missed in the first runs is met by longer re-arm times in a later pass" -body {
    set out [tightened size-corrected vds_spread "max = 0.25" "max = 0.13"]
    lassign [belstack size [file join $out tight.spec] --out $out --report [file join $out report.rst] --runs [file join $out runs]] status
    set corrected [::belstack::size::read [file join $out stack_switch.tcl]]
    set confirm [dict get $corrected confirm]
    set spreads [dict values [dict map {corner figures} [dict get $corrected simulated] {dict get $figures spread_v}]]
    list $status [expr {[dict get $confirm passes] in {2 3 4}}] [dict get $confirm unmet] [lindex [dict get $confirm best] 0] \
        [expr {[dict get $corrected rearm simulated] > [dict get $sizing rearm simulated] * 1.2}] \
        [expr {[tcl::mathfunc::max {*}$spreads] <= 0.03}]
} -result {0 1 {} spread 1 1}

# unknown kit and missing tables
test size-refused-nokit "a spec of an unknown kit is refused before sizing" -body {
    set out [fresh size-nokit]
    lassign [belstack size tests/cases/spec_nokit.spec --out $out --report [file join $out report.rst]] status output
    list $status [string match "*kit*nokit*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test size-missing-tables "a missing table folder fails" -body {
    set out [fresh size-missing-tables]
    lassign [belstack size spec/stack_switch.spec --tables [file join $out none] --out $out --report [file join $out report.rst]] status output
    list $status [string match "*cannot be read*" $output]
} -result {1 1}

# sizing file
test size-written "the sizing reads back, and the report names the binding corners" -body {
    set out [fresh size-written]
    lassign [belstack size spec/stack_switch.spec --out $out --report [file join $out report.rst]] status
    set back [::belstack::size::read [file join $out stack_switch.tcl]]
    set f [open [file join $out report.rst]]
    set text [read $f]
    close $f
    list $status [expr {[dict get $back device] eq [dict get $sizing device]}] [string match "*fall budget at ss_hot*" $text]
} -result {0 1 1}

test size-read-garbled "a sizing that is not a dict, or lacks a key, is refused" -body {
    set out [fresh size-read-garbled]
    set f [open [file join $out broken.tcl] w]
    puts $f "depth \{4"
    close $f
    set f [open [file join $out short.tcl] w]
    puts $f "block stack_switch depth 4"
    close $f
    list [catch {::belstack::size::read [file join $out broken.tcl]} one] $one \
        [catch {::belstack::size::read [file join $out short.tcl]} two] $two
} -match glob -result {1 {*not a dict} 1 {*no device}}

# netlist devices
test size-netlist "the netlist has kit devices only besides the one core instance, m with an equal mult on every transistor, and every stack node and gate capacitor" -body {
    set text [::belstack::netlist::text $sizing]
    # four stacked devices, three gate capacitors, three clamps, two devices a driver stage and the pnp units
    set transistors [expr {4 + 3 + 3 + 2 * [llength [dict get $sizing driver stages]] + 1}]
    set bad {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] in {* .}} continue
        if {$line eq "xcore hv out vss g1 g2 g3 g4 d1 d2 d3 stack_core"} continue
        if {![regexp {^x\S+ .* sky130_fd_pr__(nfet_01v8|pfet_01v8|res_xhigh_po|cap_mim_m3_1|pnp_05v5_W3p40L3p40) } "$line "]} {
            lappend bad $line
        }
    }
    list $bad [regexp {xm4 out g4 d3 d3 } $text] [regexp {xds vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40 m=(\d+) mult=\1\M} $text] \
        [regexp {xk2 g2 g2 d1 d1 } $text] [regexp {xrs3 g3 d2 } $text] [regexp {xcm4 d3 g4 d3 d3 sky130_fd_pr__nfet_01v8 l=2.0 } $text] \
        [expr {[regexp -all {m=(\d+) mult=\1\M} $text] == $transistors}] [expr {[regexp -all {sky130_fd_pr__[np]fet_01v8 } $text] == $transistors - 1}] \
        [regexp -all -line {^xcore } $text] [regexp -all -line {^\.subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3$} $text]
} -result {{} 1 1 1 1 1 1 1 1 1}

unset sizing

# design review R39: at 2.88 V and 4.47 pF (tests/cases/size_r39_2v88_4p47.spec, written by
# tclsh tests/cases/scaled_spec.tcl 2.88 4.47 size_r39_2v88_4p47) the width was sized for the fall at the
# largest kick and refused at 1125 ps against 1118 ps for the fall of the drawn network
test size-r39-judged-fall "the spec whose judged fall was just past its budget is sized, its worst predicted fall within the budget" -body {
    set r39 [::belstack::size::equations [::belstack::spec::read tests/cases/size_r39_2v88_4p47.spec] data/gmid]
    set falls [dict map {corner figures} [dict get $r39 predicted] {dict get $figures fall_ps}]
    lassign [::belstack::size::worst max $falls] fall
    expr {$fall <= [dict get $r39 budgets fall] * 1e12}
} -result 1

# random specs of issue 23, each scaled from the locked limits file by tests/cases/scaled_spec.tcl
set locked [::belstack::toml::tables [::belstack::toml::read signoff/stack_switch.limits.toml] spec]
foreach {name hv load fall leakage level} {
    size_random_3v07_0p71 3.07 0.71 500 1.0 3.0393
    size_random_6v17_2p29 6.17 2.29 1145 2.0 6.1083
    size_random_5v35_2p09 5.35 2.09 1045 2.0 5.2965
    size_random_5v50_3p43 5.50 3.43 1715 2.0 5.445
} {
    test size-scaled-$name "$name is what the generator writes, its rows at $hv V and $load pF, and the spec reader takes it" -body {
        set out [fresh size-scaled-$name]
        exec tclsh tests/cases/scaled_spec.tcl $hv $load $name $out
        set same {}
        foreach {ext skip} {limits.toml 1 spec 1} {
            set texts {}
            foreach folder [list $out tests/cases] {
                set f [open [file join $folder $name.$ext]]
                set lines [split [read $f] \n]
                close $f
                lappend texts [lmap line [lrange $lines $skip end] {if {[string match limits* $line]} continue else {set line}}]
            }
            lappend same [expr {[lindex $texts 0] eq [lindex $texts 1]}]
        }

        # every stack_switch row at the spec's point, the four scaled bounds, all else as locked
        set rows [::belstack::toml::tables [::belstack::toml::read tests/cases/$name.limits.toml] spec]
        set wrong {}
        foreach row $rows original $locked {
            set row_name [dict get $row name]
            if {[dict get $row cell] eq "stack_switch"} {
                if {![near [dict get $row at vhv] $hv 1e-9] || ![near [dict get $row at cload] [expr {$load * 1e-12}] 1e-9]} {
                    lappend wrong $row_name
                }
                dict unset row at
                dict unset original at
            }
            foreach {scaled bound value} [list fall_time max $fall leakage max $leakage hold_level min $level armed_level min $level] {
                if {$row_name eq $scaled} {
                    if {![near [dict get $row $bound] $value 1e-9]} { lappend wrong $row_name }
                    dict unset row $bound
                    dict unset original $bound
                }
            }
            if {$row ne $original} { lappend wrong $row_name }
        }

        set spec [::belstack::spec::read tests/cases/$name.spec]
        set budgets [::belstack::size::rows $spec]
        list $same $wrong [near [dict get $spec hv] $hv 1e-9] [near [dict get $spec load] [expr {$load * 1e-12}] 1e-9] \
            [near [dict get $budgets fall_time max] [expr {$fall * 1e-12}] 1e-9] [llength [dict get $spec corners]]
    } -result {{1 1} {} 1 1 1 7}
}
unset locked

test size-scaled-refused "the generator refuses a garbled supply, a zero load and a missing name, and writes nothing" -body {
    set out [fresh size-scaled-refused]
    set result {}
    foreach arguments {{3,07 0.71 garbled} {3.07 0 zero} {3.07 0.71}} {
        lappend result [catch {exec tclsh tests/cases/scaled_spec.tcl {*}$arguments $out 2>@1} output] [string match *usage* $output]
    }
    lappend result [glob -nocomplain -directory $out *]
} -result {1 1 1 1 1 1 {}}

test size-scaled-unscaled "a locked row that lost its bound fails the generator, naming the row" -body {
    set out [fresh size-scaled-unscaled]
    file mkdir [file join $out signoff]
    set f [open signoff/stack_switch.limits.toml]
    set text [string map {"max = 500\n" ""} [read $f]]
    close $f
    set f [open [file join $out signoff stack_switch.limits.toml] w]
    puts -nonewline $f $text
    close $f
    set script [file join $::root tests cases scaled_spec.tcl]
    set here [pwd]
    cd $out
    set status [catch {exec tclsh $script 3.07 0.71 unscaled cases 2>@1} output]
    cd $here
    list $status [string match "*row fall_time*not scaled*" $output] [file exists [file join $out cases]]
} -result {1 1 0}

test size-scaled-limits-missing "a generated spec whose limits file is missing or damaged is refused, naming limits" -body {
    set out [fresh size-scaled-limits-missing]
    exec tclsh tests/cases/scaled_spec.tcl 3.07 0.71 broken $out
    set limits [file join $out broken.limits.toml]
    set f [open $limits]
    set text [string map {"max = 1.8\n" "max = 1,8\n"} [read $f]]
    close $f
    set f [open $limits w]
    puts -nonewline $f $text
    close $f
    set damaged [catch {::belstack::spec::read [file join $out broken.spec]} one]
    file delete $limits
    set missing [catch {::belstack::spec::read [file join $out broken.spec]} two]
    list $damaged [regexp {: limits: .*unreadable value} $one] $missing [regexp {: limits: cannot read} $two]
} -result {1 1 1 1}

# sizes on the grid and written without floating-point noise
test size-tidy "numbers are written to twelve significant digits, keeping a decimal point, and words and integers as they are" -body {
    list [::belstack::size::tidy 13.415000000000001] [::belstack::size::tidy 0.02499999999999991] [::belstack::size::tidy 5.0] \
        [::belstack::size::tidy 7] [::belstack::size::tidy ss_cold] [::belstack::size::tidy {a {b 3.341112500000001e-13} {}}] \
        [::belstack::size::tidy {{0.30000000000000004 x}}]
} -result {13.415 0.025 5.0 7 ss_cold {a {b 3.3411125e-13} {}} {{0.3 x}}}

test size-grid "every drawn size of the written sizing lies on the 5 nm grid, and no number carries more than twelve digits" -body {
    set out [fresh size-grid]
    set sizing [::belstack::size::equations [::belstack::spec::read spec/stack_switch.spec] data/gmid]
    set path [::belstack::size::write [dict replace $sizing confirm {stuck {} runs x}] $out]
    set back [::belstack::size::read $path]
    set sizes [list [dict get $back device wf] [dict get $back device l] [dict get $back divider length] [dict get $back rc length] \
        [dict get $back settle length] {*}[dict get $back turn_on sides] {*}[dict get $back balance] {*}[dict get $back gate_caps wf] \
        [dict get $back clamp l] [dict get $back clamp w]]
    foreach stage [dict get $back driver stages] { lappend sizes [dict get $stage wn] [dict get $stage wp] }
    set off [lmap size $sizes {expr {abs($size / 0.005 - round($size / 0.005)) < 1e-6 && [regexp {^\d+(\.\d{1,3})?$} $size] ? [continue] : $size}}]
    set f [open $path]
    set text [read $f]
    close $f
    set long {}
    foreach number [regexp -all -inline {[0-9]+\.[0-9]+} $text] {
        set digits [string trimleft [string map {. {}} $number] 0]
        if {[string length $digits] > 12} { lappend long $number }
    }
    list $off $long
} -result {{} {}}

# belstack size on a finished sizing (size-written's) with one row made to miss, its sizing step replaced by
# a stand-in that returns it
test size-missed-row "a row missed after the last pass is printed with its best figure, the report names it, no sizing is written, and the command fails" -body {
    set out [fresh size-missed-row]
    set done [::belstack::size::read [file join [::tcltest::temporaryDirectory] size-written stack_switch.tcl]]
    set rows {}
    foreach row [dict get $done confirm rows] {
        if {[dict get $row name] eq "hold_level"} { dict set row value 4.94; dict set row corner ss_hot; dict set row state missed }
        lappend rows $row
    }
    dict set done confirm rows $rows
    dict set done confirm rows_best "hold_level min" [dict create value 4.945 corner ss_hot pass 2]
    dict set done confirm stuck [list "spread: a stand-in reason"]
    set results {}
    foreach {case sizing} [list missed $done met [::belstack::size::read [file join [::tcltest::temporaryDirectory] size-written stack_switch.tcl]]] {
        set f [open [file join $out $case.dict] w]
        puts $f $sizing
        close $f
        set f [open [file join $out $case.tcl] w]
        puts $f [list set auto_path [linsert $::auto_path 0 $::root]]
        puts $f "package require belstack"
        puts $f [list proc ::belstack::size::size {spec folder runs} "set f \[open [file join $out $case.dict]\]; set d \[::read \$f\]; close \$f; return \$d"]
        puts $f {if {[catch {::belstack::main $argv} message]} { puts stderr "belstack: $message"; exit 1 }}
        close $f
        set status [catch {exec tclsh [file join $out $case.tcl] size spec/stack_switch.spec --out [file join $out $case] \
            --report [file join $out $case report.rst] 2>@1} output]
        set f [open [file join $out $case report.rst]]
        set report [read $f]
        close $f
        lappend results $status [string match "*size: the row hold_level is missed: 4.94 V at ss_hot against min 4.95; the best was 4.945 at ss_hot in pass 2*" $output] \
            [string match "*size: spread: a stand-in reason*" $output] [file exists [file join $out $case stack_switch.tcl]] \
            [string match "*Rows missed*hold_level: 4.94 V at ss_hot*" $report]
    }
    set results
} -result {1 1 1 0 1 0 0 0 1 0}

# the table of specs over hv and load (tests/cases/table/, recorded in tests/cases/spec_table.tsv by
# tclsh tests/cases/spec_table.tcl, which make study runs whole)
namespace eval sizetable {
    variable cases {}
    foreach hv {2.5 3.3 5.0 6.5 8.0} {
        foreach load {0.5 2 10} {
            lappend cases [format table_%s_%s [string map {. v} [format %.1f $hv]] [string map {. p} [format %.1f $load]]] $hv $load
        }
    }

    # the record as a dict by case, each line a dict by column
    proc record {path} {
        set f [open $path]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        set lines [lsearch -all -inline -not -glob $lines #*]
        set columns [split [lindex $lines 0] \t]
        set found {}
        foreach line [lrange $lines 1 end] {
            set cells [split $line \t]
            if {[llength $cells] != [llength $columns]} { error "record: '$line' has [llength $cells] cells, not [llength $columns]" }
            set entry {}
            foreach column $columns cell $cells { dict set entry $column $cell }
            if {[dict exists $found [dict get $entry case]]} { error "record: [dict get $entry case] is recorded twice" }
            dict set found [dict get $entry case] $entry
        }
        return $found
    }
}

test size-table-specs "the table's specs are what the generator writes" -body {
    set out [fresh size-table-specs]
    set differ {}
    foreach {name hv load} $sizetable::cases {
        exec tclsh tests/cases/scaled_spec.tcl $hv $load $name $out
        foreach ext {limits.toml spec} {
            set texts {}
            foreach folder [list $out tests/cases/table] {
                set f [open [file join $folder $name.$ext]]
                set lines [split [read $f] \n]
                close $f
                lappend texts [lmap line [lrange $lines 1 end] {if {[string match limits* $line]} continue else {set line}}]
            }
            if {[lindex $texts 0] ne [lindex $texts 1]} { lappend differ $name.$ext }
        }
    }
    set differ
} -result {}

test size-table-record "every case of the table is recorded once with an outcome, a sized case with its binding row met and a refused one with the row or part that refuses it" -body {
    set record [sizetable::record tests/cases/spec_table.tsv]
    set wrong {}
    foreach {name hv load} $sizetable::cases {
        if {![dict exists $record $name]} { lappend wrong "$name missing"; continue }
        set entry [dict get $record $name]
        switch -- [dict get $entry outcome] {
            sized {
                lassign [dict get $entry binding_limit] bound limit
                set value [dict get $entry binding_value]
                if {![string is double -strict $value] || ($bound eq "max" ? $value > $limit : $value < $limit)} { lappend wrong "$name binding" }
            }
            refused {
                if {![regexp {^(stress_off|fall_time|Rc bounds|leakage|hold_level|armed_level|discharge_level|vds_spread|clamp): } [dict get $entry note]]
                        || [regexp {budget of -} [dict get $entry note]]} {
                    lappend wrong "$name reason"
                }
            }
            default { lappend wrong "$name [dict get $entry outcome]" }
        }
    }
    list [dict size $record] $wrong
} -result {15 {}}

test size-table-garbled "a record with a short line, a case twice or no file fails" -body {
    set out [fresh size-table-garbled]
    set f [open tests/cases/spec_table.tsv]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    set results {}
    foreach {name damaged} [list short [join [lreplace $lines end end [join [lrange [split [lindex $lines end] \t] 0 3] \t]] \n] \
            twice [join [concat $lines [lindex $lines end]] \n]] {
        set f [open [file join $out $name.tsv] w]
        puts $f $damaged
        close $f
        lappend results [catch {sizetable::record [file join $out $name.tsv]}]
    }
    lappend results [catch {sizetable::record [file join $out none.tsv]}]
} -result {1 1 1}

# a short subset of the table sized again: its quickest sized case and a refused one
test size-table-again "table_3v3_10p0 and table_6v5_0p5 sized again give their recorded outcome, sizes, binding row and note" -body {
    set out [fresh size-table-again]
    exec tclsh tests/cases/spec_table.tcl --out [file join $out again.tsv] table_3v3_10p0 table_6v5_0p5
    set again [sizetable::record [file join $out again.tsv]]
    set record [sizetable::record tests/cases/spec_table.tsv]
    set differ {}
    foreach name {table_3v3_10p0 table_6v5_0p5} {
        foreach column {outcome depth fingers l_um passes binding_row binding_value binding_limit binding_corner note} {
            if {[dict get $again $name $column] ne [dict get $record $name $column]} { lappend differ "$name $column" }
        }
    }
    list [dict keys $again] $differ
} -result {{table_3v3_10p0 table_6v5_0p5} {}}
