namespace eval clamptest {
    variable spec [::belstack::spec::read spec/stack_switch.spec]
    variable corner [::belstack::size::corner $spec ss_cold]
    variable current 0.456e-6

    # the ss_cold runs, each once on first use
    proc runs {seed} {
        variable corner
        variable current
        variable runs
        if {![info exists runs($seed)]} {
            set runs($seed) [::belstack::clamp::montecarlo sky130 $corner {4 1} 0.42 $current 40 $seed [fresh clamp-seed$seed]]
        }
        return $runs($seed)
    }

    # threshold mismatch of one finger by hand: sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3
    # (models_global.spice) over sqrt(l*w*mult), scaled as sky130_fd_pr__nfet_01v8 scales swx_vth into
    # delvto (models_fet.spice); a diode-connected finger moves with its threshold, since gds << gm
    proc sigma {l w} {
        expr {3.356e-3 / sqrt($l * $w) * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}
    }

    variable log {
Circuit: * clamp: sky130_fd_pr__nfet_01v8 fingers of 0.42 um at 4.56e-07 A, corner ss_cold
No. of Data Rows : 1
clamp 4 1 = 0.803001
clamp 4 2 = 0.79812
clamp 1 1 = 0.727109
clamp 1 2 = 0.73
Note: Simulation executed from .control section
}
}

test clamp-statistics "mean and sample sigma against a hand calculation" -body {
    # mean 0.805, squares 2 * 0.015^2 + 2 * 0.005^2 = 5e-4 over 3
    lassign [::belstack::clamp::statistics {0.79 0.80 0.81 0.82}] mean sigma
    list [near $mean 0.805 1e-12] [near $sigma [expr {sqrt(5e-4 / 3)}] 1e-9]
} -result {1 1}

test clamp-statistics-one "a single value is refused" -body {
    ::belstack::clamp::statistics {0.8}
} -returnCodes error -result {clamp: statistics need at least 2 values, not 1}

test clamp-statistics-garbled "a value that is not a number is refused" -body {
    ::belstack::clamp::statistics {0.8 0.8o1 0.81}
} -returnCodes error -result {clamp: '0.8o1' is not a number}

test clamp-parse "every value of a log comes back under its length, in sample order" -body {
    ::belstack::clamp::parse $clamptest::log {4 1} 2
} -result {4 {0.803001 0.79812} 1 {0.727109 0.73}}

test clamp-parse-missing "a log without one value is refused, naming it" -body {
    ::belstack::clamp::parse [string map {"clamp 1 2 = 0.73\n" ""} $clamptest::log] {4 1} 2
} -returnCodes error -result {clamp: no value for sample 2 of length 1}

test clamp-parse-garbled "a value that is not a number is refused, naming it" -body {
    ::belstack::clamp::parse [string map {0.79812 0.79.812} $clamptest::log] {4 1} 2
} -returnCodes error -result {clamp: sample 2 of length 4 is '0.79.812', not a number}

test clamp-parse-twice "a value given twice is refused" -body {
    ::belstack::clamp::parse "$clamptest::log\nclamp 4 1 = 0.803001\n" {4 1} 2
} -returnCodes error -result {clamp: sample 1 of length 4 is given twice}

test clamp-parse-unread "a clamp line cut short, an extra sample and a length not run are refused" -body {
    lmap change {{"clamp 4 2 = 0.79812" "clamp 4 = 0.79812"} {"clamp 1 2 = 0.73" "clamp 1 3 = 0.73"} {"clamp 1 2" "clamp 2 2"}} {
        list [catch {::belstack::clamp::parse [string map $change $clamptest::log] {4 1} 2} message] $message
    }
} -result {{1 {clamp: cannot read 'clamp 4 = 0.79812'}} {1 {clamp: the log has sample 3 of length 1, outside 1 to 2}} {1 {clamp: the log has length 2, which was not run}}}

test clamp-nominal "the nominal voltage at ss_cold matches the table's clamp voltage" -body {
    set table [::belstack::table::load data/gmid/[::belstack::tables::name nfet_01v8 $clamptest::corner].tsv]
    set runs [clamptest::runs 1]
    lmap l {4 1} {
        near [dict get $runs $l nominal] [::belstack::size::clampvoltage $table $l 0.42 $clamptest::current] 0.02
    }
} -result {1 1}

test clamp-mean "the mean sits within three standard errors and half a millivolt of the nominal" -body {
    set runs [clamptest::runs 1]
    lmap l {4 1} {
        set figures [dict get $runs $l]
        expr {abs([dict get $figures mean] - [dict get $figures nominal]) <= 3 * [dict get $figures sigma] / sqrt(40) + 0.5e-3}
    }
} -result {1 1}

test clamp-sigma-seed "sigma from a second seed lies within 40 percent" -body {
    lmap l {4 1} {
        near [dict get [clamptest::runs 2] $l sigma] [dict get [clamptest::runs 1] $l sigma] 0.4
    }
} -result {1 1}

test clamp-sigma-hand "sigma follows the kit's threshold mismatch, and grows for the shorter finger" -body {
    set runs [clamptest::runs 1]
    set ratio [expr {[dict get $runs 1 sigma] / [dict get $runs 4 sigma]}]
    list [near [dict get $runs 4 sigma] [clamptest::sigma 4 0.42] 0.3] [near [dict get $runs 1 sigma] [clamptest::sigma 1 0.42] 0.3] \
        [expr {$ratio > 1.5}] [near $ratio [expr {[clamptest::sigma 1 0.42] / [clamptest::sigma 4 0.42]}] 0.3]
} -result {1 1 1 1}

test clamp-worst "the worst case is the mean plus three sigma, near the nominal plus three sigma by hand" -body {
    set figures [dict get [clamptest::runs 1] 4]
    set hand [expr {3 * [clamptest::sigma 4 0.42]}]
    list [near [dict get $figures worst] [expr {[dict get $figures mean] + 3 * [dict get $figures sigma]}] 1e-12] \
        [expr {abs([dict get $figures worst] - [dict get $figures nominal] - $hand) <= 0.4 * $hand}] \
        [dict get $figures samples] [expr {[dict get $figures worst] <= 1.55}]
} -result {1 1 40 1}

test clamp-samples "two samples run, one is refused" -body {
    set two [::belstack::clamp::montecarlo sky130 $clamptest::corner {4} 0.42 $clamptest::current 2 1 [fresh clamp-two]]
    list [dict get $two 4 samples] \
        [catch {::belstack::clamp::montecarlo sky130 $clamptest::corner {4} 0.42 $clamptest::current 1 1 [fresh clamp-one]} message] $message
} -result {2 1 {clamp: at least 2 samples are needed, not 1}}

test clamp-current "a current of zero is refused" -body {
    ::belstack::clamp::montecarlo sky130 $clamptest::corner {4} 0.42 0 40 1 [fresh clamp-zero]
} -returnCodes error -result {clamp: a current of 0 A, where a positive one is needed}

test clamp-no-kit "without the kit the run fails, naming it" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fresh clamp-no-kit]
    set failed [catch {::belstack::clamp::montecarlo sky130 $clamptest::corner {4} 0.42 $clamptest::current 40 1 [fresh clamp-no-kit-runs]} message]
    set ::env(PDK_ROOT) $saved
    list $failed [string match "sky130 is not installed under *" $message]
} -result {1 1}
