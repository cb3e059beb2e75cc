namespace eval runtest {
    variable names {PATH BELSTACK_WORKERS BELSTACK_RUN_LIMIT}
    variable saved {}

    # divider deck
    proc divider {folder extra} {
        ::belstack::ngspice::deck [fresh $folder] "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n$extra.control\nop\nprint v(b)\n.endc\n.end\n"
    }

    # saved environment
    proc keep {} {
        variable names
        variable saved
        set saved [lmap name $names {expr {[info exists ::env($name)] ? [list $name $::env($name)] : [list $name]}}]
    }

    proc restore {} {
        variable saved
        foreach entry $saved {
            lassign $entry name value
            if {[llength $entry] == 2} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }

    # a stand-in ngspice first on PATH sleeps on a deck titled * stall, and prints a divider's log
    # at once for any other
    proc stand_in {} {
        set folder [fresh stand-in-ngspice]
        set path [file join $folder ngspice]
        set f [open $path w]
        puts $f "#!/bin/sh"
        puts $f {if head -n 1 "$2" | grep -q '^\* stall'; then}
        puts $f {    echo $$ > stalled.pid}
        puts $f {    exec sleep 30}
        puts $f {fi}
        puts $f {echo 'v(b) = 7.500000e-01'}
        close $f
        file attributes $path -permissions 0755
        set ::env(PATH) $folder:$::env(PATH)
    }

    # stalling deck
    proc stalled {folder} {
        ::belstack::ngspice::deck [fresh $folder] "* stall\n.end\n"
    }

    # stalled process still there
    proc leftover {deck} {
        set f [open [file join [file dirname $deck] stalled.pid]]
        set pid [string trim [read $f]]
        close $f
        expr {![catch {exec kill -0 $pid}]}
    }

    # stalled and fine decks
    proc stall_pair {first second} {
        set decks [dict create stalled [stalled run-stalled] fine [divider run-fine ""]]
        set failed [catch {::belstack::ngspice::run [list [dict get $decks $first] [dict get $decks $second]]} message]
        list $failed \
            [string match "*[dict get $decks stalled]*within 1 s*" $message] \
            [string match "*[dict get $decks fine]*" $message] \
            [leftover [dict get $decks stalled]]
    }
}

test ngspice-runs "two decks run and their logs come back in order" -body {
    set logs [::belstack::ngspice::run [list [runtest::divider run-a ""] [runtest::divider run-b "r3 b 0 3k\n"]]]
    lmap log $logs {regexp -inline {v\(b\) = \S+} $log}
} -result {{{v(b) = 7.500000e-01}} {{v(b) = 6.000000e-01}}}

test ngspice-error "a deck that ngspice refuses fails the run" -body {
    list [catch {::belstack::ngspice::run [list [runtest::divider run-bad "x1 b 0 nosuchcell\n"]]} message] \
        [string match "ngspice failed on *" $message]
} -result {1 1}

test ngspice-missing "without ngspice on PATH the run fails, naming ngspice" -setup runtest::keep -body {
    set ::env(PATH) /nonexistent
    list [catch {::belstack::ngspice::run [list [runtest::divider run-path ""]]} message] $message
} -cleanup runtest::restore -result {1 {ngspice is not on PATH}}

test ngspice-workers "a worker count that is not a number is refused" -setup runtest::keep -body {
    set ::env(BELSTACK_WORKERS) two
    list [catch {::belstack::ngspice::workers} message] $message
} -cleanup runtest::restore -result {1 {BELSTACK_WORKERS is 'two', not a count of workers}}

test ngspice-stall "a run that does not end within its limit is killed and fails, naming its deck" -setup {
    runtest::keep
    runtest::stand_in
} -body {
    set ::env(BELSTACK_RUN_LIMIT) 1
    set deck [runtest::stalled run-stall]
    set start [clock milliseconds]
    set failed [catch {::belstack::ngspice::run [list $deck]} message]
    list $failed [expr {$message eq "ngspice failed on $deck: it did not end within 1 s and was killed"}] \
        [expr {[clock milliseconds] - $start < 10000}] [runtest::leftover $deck]
} -cleanup runtest::restore -result {1 1 1 0}

test ngspice-stall-none "a run that ends within its limit passes and its log comes back" -setup {
    runtest::keep
    runtest::stand_in
} -body {
    set ::env(BELSTACK_RUN_LIMIT) 1
    ::belstack::ngspice::run [list [runtest::divider run-quick ""]]
} -cleanup runtest::restore -result [list "v(b) = 7.500000e-01\n"]

test ngspice-stall-first "of a stalled deck and a fine one, only the stalled deck is named" -setup {
    runtest::keep
    runtest::stand_in
} -body {
    set ::env(BELSTACK_RUN_LIMIT) 1
    set ::env(BELSTACK_WORKERS) 2
    runtest::stall_pair stalled fine
} -cleanup runtest::restore -result {1 1 0 0}

test ngspice-stall-second "of a fine deck and a stalled one, only the stalled deck is named" -setup {
    runtest::keep
    runtest::stand_in
} -body {
    set ::env(BELSTACK_RUN_LIMIT) 1
    set ::env(BELSTACK_WORKERS) 2
    runtest::stall_pair fine stalled
} -cleanup runtest::restore -result {1 1 0 0}

test ngspice-stall-queue "after a stall no deck that waits in the queue is started" -setup {
    runtest::keep
    runtest::stand_in
} -body {
    set ::env(BELSTACK_RUN_LIMIT) 1
    set ::env(BELSTACK_WORKERS) 1
    set stalled [runtest::stalled run-stall-queue]
    set fine [runtest::divider run-queued ""]
    set failed [catch {::belstack::ngspice::run [list $stalled $fine]} message]
    list $failed [string match "*$stalled*" $message] [file exists [file rootname $fine].log]
} -cleanup runtest::restore -result {1 1 0}

test ngspice-limit "a run limit that is not a whole count of seconds in range is refused" -setup runtest::keep -body {
    lmap value {ten 0 -3 1.5 " 5" 010 {} 1000000000 1 999999999} {
        set ::env(BELSTACK_RUN_LIMIT) $value
        catch {::belstack::ngspice::run_limit} message
        set message
    }
} -cleanup runtest::restore -result {{BELSTACK_RUN_LIMIT is 'ten', not a count of seconds} {BELSTACK_RUN_LIMIT is '0', not a count of seconds} {BELSTACK_RUN_LIMIT is '-3', not a count of seconds} {BELSTACK_RUN_LIMIT is '1.5', not a count of seconds} {BELSTACK_RUN_LIMIT is ' 5', not a count of seconds} {BELSTACK_RUN_LIMIT is '010', not a count of seconds} {BELSTACK_RUN_LIMIT is '', not a count of seconds} {BELSTACK_RUN_LIMIT is '1000000000', not a count of seconds} 1 999999999}

test ngspice-limit-default "without BELSTACK_RUN_LIMIT a run may take 1800 s" -setup runtest::keep -body {
    unset -nocomplain ::env(BELSTACK_RUN_LIMIT)
    ::belstack::ngspice::run_limit
} -cleanup runtest::restore -result 1800

test ngspice-ikr "the kit's ikr notice passes, any other warning voids the run" -body {
    list [::belstack::ngspice::problems "Warning: xdut.xds:pdiode: IKR too small - model effect disabled!\nv(b) = 1\n"] \
        [::belstack::ngspice::problems "Warning: xdut.xds:pdiode: IKR too small - model effect disabled! and more\n"] \
        [::belstack::ngspice::problems "Warning: xdut.m1: BV too small\n"]
} -result {{} {{Warning: xdut.xds:pdiode: IKR too small - model effect disabled! and more}} {{Warning: xdut.m1: BV too small}}}
