namespace eval runnertest {
    # status and output lines of a child run on the fixture suite
    proc run {list args} {
        set cases [file join tests cases runner]
        set command [list tclsh tests/all.tcl --dir [file join $cases suite] --misses [file join $cases $list] --pending [file join $cases pending] {*}$args]
        set status 0
        if {[catch {exec -- {*}$command 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} { error $output }
            set status [lindex $code 2]
            # exec appends its own line to the output of a child that exits non-zero
            regsub {\n?child process exited abnormally$} $output {} output
        }
        list $status [split [string trimright $output \n] \n]
    }
}

test runner-listed-miss "a listed failing case is a listed miss, not counted as failed" -body {
    lassign [runnertest::run listed_fail.tsv] status lines
    list $status [expr {"listed miss: sample-fail (belstack:test:sample_fail)" in $lines}] [lrange $lines end-1 end]
} -result {0 1 {{1 listed miss} {2 passed, 0 failed}}}

test runner-listed-pass "a listed passing case fails, naming the row to drop" -body {
    lassign [runnertest::run listed_pass.tsv] status lines
    set drop "listed case sample-pass passed: drop belstack:test:sample_pass from tests/cases/runner/pending and sample-pass from tests/cases/runner/listed_pass.tsv"
    list $status [expr {$drop in $lines}] [lrange $lines end-1 end]
} -result {1 1 {{0 listed misses} {1 passed, 2 failed}}}

test runner-unlisted "an unlisted failing case fails" -body {
    lassign [runnertest::run unlisted.tsv] status lines
    list $status [lrange $lines end-1 end]
} -result {1 {{0 listed misses} {2 passed, 1 failed}}}

test runner-absent "a listed case with no test fails in a whole run, and is not judged under a pattern" -body {
    lassign [runnertest::run absent.tsv] status lines
    lassign [runnertest::run absent.tsv other] narrowed narrowlines
    list $status [expr {"listed case sample-gone did not run: no test of that name (belstack:test:sample_fail)" in $lines}] \
        [lindex $lines end] $narrowed [lindex $narrowlines end]
} -result {1 1 {2 passed, 2 failed} 0 {1 passed, 0 failed}}

# refused lists
test runner-missing-list "a missing list fails before any test" -body {
    lassign [runnertest::run none.tsv] status lines
    list $status [string match "cannot read the list of misses tests/cases/runner/none.tsv*" [lindex $lines 0]] [lrange $lines 1 end]
} -result {1 1 {{0 listed misses} {0 passed, 1 failed}}}

test runner-garbled-list "a line that is not two tab-separated fields fails before any test" -body {
    runnertest::run garbled.tsv
} -result {1 {{tests/cases/runner/garbled.tsv line 2: not CASE<tab>ROW: 'sample-fail belstack:test:sample_fail'} {0 listed misses} {0 passed, 1 failed}}}

test runner-twice "a case listed twice fails before any test" -body {
    runnertest::run twice.tsv
} -result {1 {{tests/cases/runner/twice.tsv line 3: sample-fail is listed twice} {0 listed misses} {0 passed, 1 failed}}}

test runner-unknown-row "a row missing from the pending file fails before any test" -body {
    runnertest::run unknown_row.tsv
} -result {1 {{tests/cases/runner/unknown_row.tsv line 2: no row belstack:test:no_such_row in tests/cases/runner/pending} {0 listed misses} {0 passed, 1 failed}}}
