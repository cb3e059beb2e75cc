# spec reader: the valid spec, and cases that must be refused with the key named and nothing written

test spec-valid "the project's spec is read in SI units with all seven corners" -body {
    set out [fresh spec-valid]
    lassign [belstack spec spec/stack_switch.spec --out $out] status output
    set spec [::belstack::spec::read spec/stack_switch.spec]
    list $status [file exists [file join $out stack_switch.tcl]] [dict get $spec hv] [dict get $spec load] \
        [dict get $spec vdd] [lmap corner [dict get $spec corners] {dict get $corner name}] \
        [dict get [lindex [dict get $spec corners] 2] temp]
} -result {0 1 5.0 1e-12 {min 1.62 max 1.98} {tt ss_hot ss_cold ff_hot ff_cold sf fs} -40}

test spec-written "the written spec reads back as the same dict" -body {
    set out [fresh spec-written]
    belstack spec spec/stack_switch.spec --out $out
    set f [open [file join $out stack_switch.tcl]]
    set text [read $f]
    close $f
    set written {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line key value
        dict set written $key $value
    }
    expr {$written eq [::belstack::spec::read spec/stack_switch.spec]}
} -result 1

foreach {case key} {
    missing_load load
    unknown_key hvv
    wrong_unit load
    nokit kit
    unknown_corner corners
    corner_left_out corners
    vdd_below_corner corners
    vdd_above_corner corners
    key_twice hv
    zero_hv hv
} {
    test spec-refused-$case "spec_$case is refused, naming $key, and nothing is written" -body {
        set out [fresh spec-$case]
        lassign [belstack spec tests/cases/spec_$case.spec --out $out] status output
        list $status [regexp -- ": $key: " $output] [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

test spec-refused-garbled "a spec that is not a dict is refused and nothing is written" -body {
    set out [fresh spec-garbled]
    lassign [belstack spec tests/cases/spec_garbled.spec --out $out] status output
    list $status [string match "*not a Tcl dict*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test spec-refused-missing-file "a spec file that does not exist is refused" -body {
    set out [fresh spec-no-file]
    lassign [belstack spec tests/cases/no_such.spec --out $out] status output
    list $status [string match "*cannot be read*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test spec-refused-garbled-limits "a damaged line in the limits file refuses the spec, naming limits" -body {
    set out [fresh spec-garbled-limits]
    set f [open signoff/stack_switch.limits.toml]
    set text [string map {"temp = 125\n" "temp == 125\n"} [read $f]]
    close $f
    set limits [file join $out garbled.limits.toml]
    set f [open $limits w]
    puts -nonewline $f $text
    close $f
    set f [open spec/stack_switch.spec]
    set spec [read $f]
    close $f
    dict set spec limits $limits
    set path [file join $out garbled.spec]
    set f [open $path w]
    puts $f $spec
    close $f
    set written [file join $out written]
    lassign [belstack spec $path --out $written] status output
    list $status [regexp -- {: limits: .*unreadable value} $output] [file exists $written]
} -result {1 1 0}

test spec-refused-no-pdk "without PDK_ROOT the kit is refused, naming kit" -body {
    set out [fresh spec-no-pdk]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    lassign [belstack spec spec/stack_switch.spec --out $out] status output
    set ::env(PDK_ROOT) $saved
    list $status [regexp -- {: kit: PDK_ROOT is not set} $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test toml-corners "the locked limits give the seven corners with their passive corners" -body {
    set corners [::belstack::kit::corners [::belstack::toml::read signoff/stack_switch.limits.toml]]
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] [dict get $corner res]}
} -result {{tt tt typical} {ss_hot ss high} {ss_cold ss high} {ff_hot ff low} {ff_cold ff low} {sf sf typical} {fs fs typical}}

foreach {case from to expected} {
    key-twice "temp = 125\n" "temp = 125\ntemp = 27\n" {*temp is given twice}
    temp-not-a-number "temp = 125\n" "temp = \"hot\"\n" {*has temp hot, not a number}
} {
    test toml-refused-$case "a limits file with $case is refused" -body {
        set f [open signoff/stack_switch.limits.toml]
        set text [string map [list $from $to] [read $f]]
        close $f
        set path [file join [fresh toml-$case] limits.toml]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        list [catch {::belstack::kit::corners [::belstack::toml::read $path]} message] [string match $expected $message]
    } -result {1 1}
}

test spec-comments "a spec with comment lines reads as the same spec without them, and one of comments only is refused" -body {
    set folder [fresh spec-comments]
    set f [open spec/stack_switch.spec]
    set text [read $f]
    close $f
    set f [open [file join $folder commented.spec] w]
    puts $f "# a comment first\n$text  # an indented comment"
    close $f
    set f [open [file join $folder empty.spec] w]
    puts $f "# nothing but a comment"
    close $f
    list [expr {[::belstack::spec::read [file join $folder commented.spec]] eq [::belstack::spec::read spec/stack_switch.spec]}] \
        [catch {::belstack::spec::read [file join $folder empty.spec]} message] [string match "*block: missing" $message]
} -result {1 1 1}

# rows judged at another point than the spec's hv and load
foreach {case row old new key} {
    vhv stress_off "vhv = 5.0," "vhv = 5.0001," hv
    vhv_below fall_time "vhv = 5.0," "vhv = 4.9999," hv
    cload leakage "cload = 1e-12" "cload = 1.0001e-12" load
    cload_below armed_level "cload = 1e-12" "cload = 0.9999e-12" load
} {
    test spec-refused-at-$case "a row at another $key than the spec's is refused, naming $key and the row" -body {
        set out [tightened spec-at-$case $row $old $new]
        set status [catch {::belstack::spec::read [file join $out tight.spec]} message]
        list $status [regexp -- ": $key: .* of the row $row in " $message]
    } -result {1 1}
}

test spec-at-equal "rows at the spec's own hv and load, written with other digits, are taken" -body {
    set out [tightened spec-at-equal stress_off "vhv = 5.0," "vhv = 5.00," leakage "cload = 1e-12" "cload = 1.0e-12"]
    dict get [::belstack::spec::read [file join $out tight.spec]] hv
} -result 5.0

test spec-refused-at-garbled "a row whose vhv is not a number is refused, naming limits and the row" -body {
    set out [tightened spec-at-garbled hold_level "vhv = 5.0," "vhv = \"five\","]
    set status [catch {::belstack::spec::read [file join $out tight.spec]} message]
    list $status [regexp -- {: limits: the row hold_level has vhv = 'five'} $message]
} -result {1 1}

# levels against hv: hold_level up to hv, armed_level up to the re-arm band of 10 mV under it
foreach {case row old new refused} {
    hold_at_hv hold_level "min = 4.95" "min = 5.0" 1
    hold_below_hv hold_level "min = 4.95" "min = 4.9999" 0
    armed_in_band armed_level "min = 4.95" "min = 4.9901" 1
    armed_below_band armed_level "min = 4.95" "min = 4.9899" 0
} {
    test spec-level-$case "a $row row of [lindex $new 2] V at 5.0 V is [expr {$refused ? "refused, naming limits and the row" : "taken"}]" -body {
        set out [tightened spec-level-$case $row $old $new]
        set status [catch {::belstack::spec::read [file join $out tight.spec]} message]
        list $status [expr {$status ? [regexp -- ": limits: the row $row asks for at least" $message] : 1}]
    } -result [list $refused 1]
}

test spec-refused-level-missing "a hold_level row with no min is refused, naming limits" -body {
    set out [tightened spec-level-missing hold_level "min = 4.95" "max = 5.05"]
    set status [catch {::belstack::spec::read [file join $out tight.spec]} message]
    list $status [regexp -- {: limits: the row hold_level has no min} $message]
} -result {1 1}
