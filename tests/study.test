# the Rc sweep: the sizing it draws and the bounds it reads from its rows

test study-rc "Rc is drawn for the asked resistance at the typical corner" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set swept [::belstack::study::rc $sizing $spec 3.0e6]
    set hand [::belstack::passives::resistor sky130 [::belstack::size::typical $spec] 0.35 [dict get $swept rc length]]
    list [near [dict get $swept rc ohms] 3.0e6 0.002] [expr {[dict get $swept rc ohms] == $hand}] \
        [expr {[dict get $swept rc length] < [dict get $sizing rc length]}]
} -result {1 1 1}

# rows of {ohms corner held_v stress_rearm_v}; the stress bound is the least Rc whose worst corner holds
test study-bounds "the bounds are the least Rc within the stress budget and the greatest within the held level" -body {
    set rows {
        {1e6 tt 4.999 1.60} {1e6 ss_cold 4.999 1.70}
        {2e6 tt 4.990 1.549} {2e6 ss_cold 4.998 1.50}
        {4e6 tt 4.9751 1.40} {4e6 ss_hot 4.9760 1.30}
        {8e6 tt 4.980 1.30} {8e6 ss_hot 4.9749 1.30}
    }
    list [::belstack::study::bounds $rows 1.55 4.975] [::belstack::study::bounds [lreverse $rows] 1.55 4.975]
} -result {{2e6 4e6} {2e6 4e6}}

test study-bounds-past "a stress just past the budget at one corner, and a held level just below, move each bound" -body {
    set rows {{2e6 tt 4.99 1.551} {2e6 ss_cold 4.99 1.50} {4e6 tt 4.99 1.40} {4e6 ss_hot 4.9749 1.30}}
    ::belstack::study::bounds $rows 1.55 4.975
} -result {4e6 2e6}

test study-bounds-none "no Rc within a budget gives an empty bound" -body {
    ::belstack::study::bounds {{2e6 tt 4.9 1.9}} 1.55 4.975
} -result {{} {}}

test study-bounds-garbled "an empty or garbled row fails" -body {
    list [catch {::belstack::study::bounds {} 1.55 4.975} one] $one \
        [catch {::belstack::study::bounds {{2e6 tt 4,99 1.5}} 1.55 4.975} two] $two
} -result {1 {study: no rows} 1 {study: '2e6 tt 4,99 1.5' is not a row of numbers}}

test study-montecarlo-summary "the Monte Carlo summary rows against a hand calculation" -body {
    set out [fresh study-montecarlo]
    set figures $::belstack::study::spread_figures
    set rows {}
    foreach seed {1 2 3} stress {1.40 1.42 1.44} {
        lappend rows [list $seed $stress {*}[lrepeat [expr {[llength $figures] - 1}] 1.0]]
    }
    set path [::belstack::study::write_montecarlo {block stack_switch} {name ss_cold} $rows [file join $out mc.tsv] "a test"]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    # mean 1.42, sigma sqrt((0.02^2 * 2) / 2) = 0.02
    lmap line [lrange $lines end-3 end] {lrange [split $line \t] 0 1}
} -result {{mean 1.42} {sigma 0.02} {mean_plus_3sigma 1.48} {mean_less_3sigma 1.36}}

test study-montecarlo-garbled "a sample without a number fails" -body {
    set out [fresh study-montecarlo-garbled]
    set rows [list [list 1 {*}[lrepeat 9 1.0]] [list 2 x {*}[lrepeat 8 1.0]]]
    ::belstack::study::write_montecarlo {block stack_switch} {name ss_cold} $rows [file join $out mc.tsv] "a test"
} -returnCodes error -match glob -result {*not a number}

test study-samples-seeds "runs with mismatch need positive seeds" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set corner [::belstack::size::corner $spec ss_cold]
    list [catch {::belstack::confirm::samples {kit sky130} hold $corner {} [fresh study-seeds]} one] $one \
        [catch {::belstack::confirm::samples {kit sky130} hold $corner {0} [fresh study-seeds]} two] $two
} -result {1 {no seeds} 1 {seed 0 is not a positive integer}}

# the deck of a seeded run is the plain one with the kit's mismatch turned on at that seed
test study-samples-deck "a seeded deck differs from the plain one only in the mismatch switch and the seed" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set corner [::belstack::size::corner $spec ss_cold]
    set plain [split [::belstack::confirm::deck $sizing hold $corner "* card"] \n]
    set seeded [split [::belstack::confirm::deck $sizing hold $corner "* card" 7] \n]
    set differ {}
    foreach a $plain b $seeded { if {$a ne $b} { lappend differ $b } }
    set differ
} -result {{.param MC_MM_SWITCH=1} {.option seed=7}}

# rows of {attempt corner stress device term fall ...}
test study-attempt-worst "each attempt's worst stress and fall are picked over its corners, in both orders" -body {
    set rows {
        {sized tt 2.10 M4 vds 160} {sized ss_cold 2.20 M4 vds 180} {sized ss_hot 2.15 M3 vgs 240}
        {balance tt 2.05 M4 vds 140} {balance ss_cold 2.01 M3 vgs 170}
    }
    list [::belstack::study::attempt_worst $rows] [::belstack::study::attempt_worst [lreverse $rows]]
} -result {{sized {2.20 ss_cold 240 ss_hot} balance {2.05 tt 170 ss_cold}} {balance {2.05 tt 170 ss_cold} sized {2.20 ss_cold 240 ss_hot}}}

test study-attempt-worst-garbled "an empty or garbled row of attempts fails" -body {
    list [catch {::belstack::study::attempt_worst {}} one] $one \
        [catch {::belstack::study::attempt_worst {{sized tt 2,1 M4 vds 160}}} two] $two
} -result {1 {study: no rows} 1 {study: 'sized tt 2,1 M4 vds 160' is not a row of figures}}

# with the drawn p-wells the equations refuse the top gate capacitor at 85 percent reach, whose fall
# needs more than 1000 um of stack
test study-attempt-sized "the attempt with no change gives the sized gate network and width again, and the equations refuse the top gate capacitor at 85 percent reach" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set again [::belstack::study::attempt $spec data/gmid $sizing {} {}]
    set refused [catch {::belstack::study::attempt $spec data/gmid $sizing {reach 0.85} {}} message]
    list [expr {[dict get $again turn_on] eq [dict get $sizing turn_on]}] [expr {[dict get $again gate_caps] eq [dict get $sizing gate_caps]}] \
        [expr {[dict get $again device] eq [dict get $sizing device]}] \
        $refused [string match "*fall_time: 250 ps needs more than * um of stack*" $message] \
        $::belstack::gate::reach
} -result {1 1 1 1 1 0.75}
