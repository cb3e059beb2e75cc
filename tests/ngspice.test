# the run of decks: values come back, and a deck that fails or a missing ngspice fails the run

namespace eval runtest {
    proc divider {folder extra} {
        ::belstack::ngspice::deck [fresh $folder] "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n$extra.control\nop\nprint v(b)\n.endc\n.end\n"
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

test ngspice-missing "without ngspice on PATH the run fails, naming ngspice" -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set failed [catch {::belstack::ngspice::run [list [runtest::divider run-path ""]]} message]
    set ::env(PATH) $saved
    list $failed $message
} -result {1 {ngspice is not on PATH}}

test ngspice-workers "a worker count that is not a number is refused" -body {
    set ::env(BELSTACK_WORKERS) two
    set failed [catch {::belstack::ngspice::workers} message]
    unset ::env(BELSTACK_WORKERS)
    list $failed $message
} -result {1 {BELSTACK_WORKERS is 'two', not a count of workers}}

test ngspice-ikr "the kit's ikr notice passes, any other warning voids the run" -body {
    list [::belstack::ngspice::problems "Warning: xdut.xds:pdiode: IKR too small - model effect disabled!\nv(b) = 1\n"] \
        [::belstack::ngspice::problems "Warning: xdut.xds:pdiode: IKR too small - model effect disabled! and more\n"] \
        [::belstack::ngspice::problems "Warning: xdut.m1: BV too small\n"]
} -result {{} {{Warning: xdut.xds:pdiode: IKR too small - model effect disabled! and more}} {{Warning: xdut.m1: BV too small}}}
