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

namespace eval studytest {
    variable ports "hv out vss g1 g2 g3 g4 d1 d2 d3"
    variable core [join [list "* stand-in core" ".subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3" \
        "X0 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15" "X1 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 w=7 l=0.15" \
        "X2 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 w=7 l=0.15" "X3 out g4 d3 d3 sky130_fd_pr__nfet_01v8 w=7" "+ l=0.15" \
        "X4 vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40" \
        "Cw0 d1 hv 3e-14" "Cw1 hv d2 2.5e-14" "Cw2 d3 hv 5e-14" "Cw3 hv vss 3e-13" "Cw4 d1 d2 1e-14" "Cw5 g2 hv 2e-15" \
        ".ends stack_core"] \n]
    variable wells {depth 4 wells {{area 100 perim 40} {area 200 perim 60} {area 150 perim 50} {area 300 perim 70}}}

    proc file {name text} {
        set path [::file join [fresh study-$name] core.spice]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    # the lines of a netlist outside its stack_core subcircuit, and the subcircuit
    proc apart {text} {
        set lines [split $text \n]
        set first [lsearch -regexp $lines {^\.subckt stack_core }]
        set last [lsearch -exact $lines ".ends stack_core"]
        list [concat [lrange $lines 0 $first-1] [lrange $lines $last+1 end]] [join [lrange $lines $first $last] \n]
    }

    # tiny decks for the launcher
    proc tiny {title lines} {
        join [list "* $title" "v1 a 0 2" "r1 a 0 1k" .control op "let x = v(a)" {*}$lines .endc .end] \n
    }

    # figures of the limits file's rows, every one inside
    variable inside {stress_v 1.79 fall_ps 499 leakage_ua 0.99 stress_fire_v 1.79 held_v 4.951 on_v 0.049 armed_v 4.951 spread_v 0.249}
}

# extracted core
test study-core-swap "the extracted core takes the place of the schematic's stack_core and every other line of the deck stays" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set core [::belstack::study::core [studytest::file swap $studytest::core] 4]
    set corner [::belstack::size::corner $spec tt]
    set plain [::belstack::confirm::deck $sizing hold $corner "* card"]
    set swapped [::belstack::confirm::deck [dict replace $sizing netlist [::belstack::study::swap [::belstack::netlist::text $sizing] $core]] hold $corner "* card"]
    lassign [studytest::apart $plain] outside
    lassign [studytest::apart $swapped] outside_swapped inside
    list [expr {$outside eq $outside_swapped}] [llength [regexp -all -inline {\.subckt stack_core} $swapped]] \
        [lindex [split $inside \n] 4] [lindex [split $inside \n] end-1]
} -result {1 1 {X3 out g4 d3 d3 sky130_fd_pr__nfet_01v8 w=7 l=0.15} {Cw5 g2 hv 2e-15}}

test study-core-swap-none "a netlist without a stack_core subcircuit cannot take a core" -body {
    ::belstack::study::swap ".subckt other a b\nr1 a b 1k\n.ends other\n" ".subckt stack_core hv\n.ends stack_core"
} -returnCodes error -result {study: the netlist has no single stack_core subcircuit to replace}

test study-core-garbled "a missing, empty, truncated or garbled core file fails" -body {
    set core $studytest::core
    set result [list [catch {::belstack::study::core [::file join [fresh study-nocore] none.spice] 4} message] [string match *cannot* $message]]
    foreach {name text} [list \
        empty "" \
        truncated [string range $core 0 [string first "Cw3" $core]-1] \
        ports [string map {"g4 d1 d2 d3" "g4 d2 d1 d3"} $core] \
        other [string map {"subckt stack_core" "subckt core"} $core] \
        twice "$core\n.subckt extra a b\nR1 a b 1k\n.ends extra\n" \
        hollow ".subckt stack_core $studytest::ports\n.ends stack_core\n" \
        line [string map {"Cw4 d1 d2 1e-14" "Cw4 d1 d2 1e-14 3"} $core] \
        garbage [string map {"X4 vss" "?4 vss"} $core] \
        outside "$core\nR9 a b 1k\n"] {
        set path [studytest::file $name $text]
        lappend result $name [catch {::belstack::study::core $path 4} message] [string map [list $path PATH] $message]
    }
    set result
} -result {1 1 empty 1 {study: PATH holds 0 subcircuits, not the one stack_core} truncated 1 {study: the core in PATH has no .ends} ports 1 {study: the core in PATH has the ports 'hv out vss g1 g2 g3 g4 d2 d1 d3', not 'hv out vss g1 g2 g3 g4 d1 d2 d3'} other 1 {study: the subcircuit in PATH is core, not stack_core} twice 1 {study: PATH holds 2 subcircuits, not the one stack_core} hollow 1 {study: the core in PATH is empty} line 1 {study: the core in PATH has the capacitor 'Cw4 d1 d2 1e-14 3', not NAME NET NET FARADS} garbage 1 {study: the core in PATH has the unreadable line '?4 vss hv out sky130_fd_pr__pnp_05v5_W3p40L3p40'} outside 1 {study: PATH has 'R9 a b 1k' outside its subcircuit}}

# the block as signoff extracts it, and the hold deck without the benches' junctions
test study-block-read "the extracted block is read in the schematic's ports, and one in other ports or under another name fails" -body {
    set block ".subckt stack_switch hv out vdd vss fire\nX0 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15\nC0 d1 hv 1e-15\n.ends\n"
    set read [::belstack::study::subcircuit [studytest::file block $block] stack_switch {hv out vdd vss fire} block]
    set result [list [lindex [split $read \n] end]]
    foreach {name text} [list ports [string map {"vdd vss" "vss vdd"} $block] other [string map {stack_switch switch} $block]] {
        set path [studytest::file block_$name $text]
        lappend result [catch {::belstack::study::subcircuit $path stack_switch {hv out vdd vss fire} block} message] [string map [list $path PATH] $message]
    }
    set result
} -result {{.ends stack_switch} 1 {study: the block in PATH has the ports 'hv out vss vdd fire', not 'hv out vdd vss fire'} 1 {study: the subcircuit in PATH is switch, not stack_switch}}

test study-bare "the hold deck loses its eight p-well diodes and keeps every other line, and a deck without them fails" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set deck [::belstack::confirm::deck $sizing hold [::belstack::size::corner $spec tt] "* card"]
    set bare [::belstack::study::bare $deck]
    set kept [lsearch -all -inline -not -regexp [split $deck \n] {^d(pw|sw)\d+ }]
    list [expr {[llength [split $deck \n]] - [llength [split $bare \n]]}] [expr {$kept eq [split $bare \n]}] \
        [catch {::belstack::study::bare $bare} message] $message
} -result {8 1 1 {study: the deck has no p-well junction diodes to take out}}

# p-well capacitors
test study-overlap "the p-well's overlap of the deep n-well is read from every extraction style, which must agree" -body {
    set one " style ngspice(si)\n defaultoverlap     pwell well dnwell dwell 120\n style ngspice()\n defaultoverlap pwell well dnwell dwell 120\n"
    set two [string map {"dwell 120\n style" "dwell 130\n style"} $one]
    list [::belstack::study::overlap [::belstack::study::techfile sky130]] [::belstack::study::overlap [studytest::file tech $one]] \
        [catch {::belstack::study::overlap [studytest::file tech $two]} message] [regsub {^study: \S+ } $message {}] \
        [catch {::belstack::study::overlap [studytest::file tech " defaultoverlap pwell well nwell well 120\n"]} message] [string match "*no overlap*" $message]
} -result {1.2e-16 1.2e-16 1 {gives the overlap of pwell on dnwell as '120, 130', not one positive number} 1 1}

# shares at 1.2e-16 F/um2: vss 100 um2 12 fF, d1 200 um2 24 fF, d2 150 um2 18 fF, d3 300 um2 36 fF
test study-wellcaps "the capacitors from each p-well to hv are found by their nets in either order, and lose the p-well's overlap" -body {
    set caps [::belstack::study::wellcaps $studytest::core $studytest::wells 1.2e-16]
    set once [split [::belstack::study::once $studytest::core $caps] \n]
    list [lsort [dict keys $caps]] [dict map {net cap} $caps {lindex $cap 0}] [lsearch -all -inline -glob $once Cw*]
} -result {{d1 d2 d3 vss} {vss Cw3 d1 Cw0 d2 Cw1 d3 Cw2} {{Cw0 d1 hv 6e-15} {Cw1 hv d2 7e-15} {Cw2 d3 hv 1.4e-14} {Cw3 hv vss 2.88e-13} {Cw4 d1 d2 1e-14} {Cw5 g2 hv 2e-15}}}

test study-wellcaps-pieces "an extraction with resistance splits a p-well's capacitor over its nodes, and the pieces add up and lose the overlap in proportion" -body {
    # d1's 30 fF as 10 fF and 20 fF on two nodes of d1; its overlap of 24 fF leaves 6 fF, 2 and 4 fF
    set split [string map {"Cw0 d1 hv 3e-14" "Cw0 d1__n1 hv__n2 1e-14\nCw6 hv__n3 d1__n4 2e-14"} $studytest::core]
    set split [string map {"X0 d1 g1 vss vss" "X0 d1__n1 g1 vss__n5 vss__n5"} $split]
    set caps [::belstack::study::wellcaps $split $studytest::wells 1.2e-16]
    lassign [dict get $caps d1] names farads share
    list $names $farads [format %.4g $share] [lsearch -all -inline -glob [split [::belstack::study::once $split $caps] \n] {Cw[06] *}]
} -result {{Cw0 Cw6} 3e-14 2.4e-14 {{Cw0 d1__n1 hv__n2 2e-15} {Cw6 hv__n3 d1__n4 4e-15}}}

test study-wellcaps-limit "a capacitor a little under its p-well's overlap counts as all overlap, and one further under fails" -body {
    set near [string map {"Cw0 d1 hv 3e-14" "Cw0 d1 hv 2.3988e-14"} $studytest::core]
    set under [string map {"Cw0 d1 hv 3e-14" "Cw0 d1 hv 2.3952e-14"} $studytest::core]
    set caps [::belstack::study::wellcaps $near $studytest::wells 1.2e-16]
    list [lsearch -inline -glob [split [::belstack::study::once $near $caps] \n] "Cw0 *"] \
        [catch {::belstack::study::wellcaps $under $studytest::wells 1.2e-16} message] $message
} -result {{Cw0 d1 hv 0} 1 {study: Cw0 from d1 to hv is 2.395e-14 F, less than the p-well's overlap of 2.4e-14 F}}

test study-wellcaps-missing "a core without a p-well's capacitor, with two, or whose nfets sit on other bodies fails" -body {
    set none [string map {"Cw1 hv d2 2.5e-14\n" ""} $studytest::core]
    set two [string map {"Cw4 d1 d2 1e-14" "Cw4 hv d1 1e-14"} $studytest::core]
    set bodies [string map {"X1 d2 g2 d1 d1" "X1 d2 g2 d1 g1"} $studytest::core]
    lmap text [list $none $two $bodies] {
        list [catch {::belstack::study::wellcaps $text $studytest::wells 1.2e-16} message] $message
    }
} -result {{1 {study: the core has no capacitor from the p-well d2 to hv}} {1 {study: the core has two capacitors from the p-well d1 to hv}} {1 {study: the core's nfets sit on the bodies 'd2 d3 g1 vss', not on the p-wells 'd1 d2 d3 vss'}}}

# launcher
test study-launch "each run gives its figures, a figure's guarded error line or the reason it stopped" -body {
    set decks [list \
        [list good [studytest::tiny good {{echo "x = $&x"}}]] \
        [list guarded [studytest::tiny guarded {{echo "x = $&x"} "let bad = 1" "if bad > 0" {  echo "error: y: not found"} else {  echo "y = $&x"} end}]] \
        [list short [studytest::tiny short [list "let short = 1" {*}[::belstack::study::echoes x {short "the transient stopped before its end"}]]]]]
    ::belstack::study::launch $decks [fresh study-launch]
} -result {{ran {x 2}} {ran {x 2 errors {y {not found}}}} {stopped {error: the transient stopped before its end}}}

test study-launch-none "a launch in which no run is made fails" -body {
    set saved $::env(PATH)
    set ::env(PATH) [fresh study-nopath]
    try {
        ::belstack::study::launch [list [list good [studytest::tiny good {{echo "x = $&x"}}]]] [fresh study-launch-none]
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -result {study: no run was made: ngspice is not on PATH}

test study-cells "a case's cells: numbers, fire's stress_v as stress_fire_v, error for a guarded figure and stopped for a stopped run" -body {
    set outcomes {hold {ran {held_v 4.99991 spread_v 0.0123456 errors {rearm_us {still off}}}} fire {stopped {error: the transient stopped before its end}}}
    lassign [::belstack::study::cells $outcomes "once tt"] values notes
    list [lmap {figure bench} {held_v hold spread_v hold rearm_us hold fall_ps fire stress_fire_v fire} {::belstack::study::cell $values $figure $bench}] $notes \
        [catch {::belstack::study::cell $values on_v hold} message] $message \
        [lindex [::belstack::study::cells {fire {ran {stress_v 2.1}}} tt] 0]
} -result {{4.9999 0.012346 error stopped stopped} {{error: once tt hold rearm_us: still off} {stopped: once tt fire: error: the transient stopped before its end}} 1 {study: no on_v from the hold bench} {stress_fire_v 2.1}}

# the Monte Carlo rows: schematic spread 0.01 and 0.03, mean 0.02, sigma sqrt(2 * 0.01^2 / 1) = 0.014142
test study-extracted-summary "the spread's statistics of each core, and a core whose sample stopped reads stopped" -body {
    set hold {held_v 4.9 leakage_ua 0.4 stress_v 1.4 stress_rearm_v 1.3 stress_fall_v 1.4 stress_rise_v 1.3 spread_v 0.02
        spread_armed_v 0.02 on_v 0.002 armed_v 4.99 rearm_us 36 von_v 0.6 standby_ua 0.0003}
    set fire {fall_ps 160 delay_ps 600 stress_v 2.1 g1_least_v 1.7}
    set results {}
    foreach variant $::belstack::study::variants spreads {{0.01 0.03} {0.02 0.06} {0.02 stopped}} {
        dict set results $variant tt [dict create hold [list ran $hold] fire [list ran $fire]]
        foreach seed {1 2} spread $spreads {
            dict set results $variant tt_seed$seed hold [expr {$spread eq "stopped" ? {stopped {error: short}} : [list ran [dict replace $hold spread_v $spread]]}]
        }
    }
    set path [::belstack::study::write_extracted {block stack_switch} {corners {{name tt}}} $results {} tt 2 core.spice \
        [::file join [fresh study-extracted] x.tsv] "a test"]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [lrange $lines end-2 end] [lsearch -all -inline -glob $lines "# stopped*"] [lsearch -inline -glob $lines "tt\tfall_ps*"]
} -result {{{tt_2_seeds	spread_v_mean	0.02	0.04	stopped_1_of_2} {tt_2_seeds	spread_v_sigma	0.014142	0.028284	stopped_1_of_2} {tt_2_seeds	spread_v_mean_plus_3sigma	0.062426	0.12485	stopped_1_of_2}} {{# stopped: once tt seed 2 hold: error: short}} {tt	fall_ps	160	160	160}}

test study-junctions-write "the junction study writes each figure with and without the diodes, a stopped run reads stopped, and a missing figure fails" -body {
    set hold {held_v 4.9998 stress_v 1.39 stress_fall_v 1.39 stress_rise_v 1.29 spread_v 0.024 armed_v 4.9995}
    set results [dict create with [dict create tt [dict create hold [list ran $hold]]] \
        without [dict create tt [dict create hold {stopped {error: the transient stopped before its end}}]]]
    set path [::belstack::study::write_junctions {block stack_switch} {corners {{name tt}}} $results block.spice \
        [::file join [fresh study-junctions] x.tsv] "a test"]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    dict set results without tt hold [list ran [dict remove $hold held_v]]
    list [lsearch -inline -glob $lines "tt\tstress_rise_v*"] [lsearch -all -inline -glob $lines "# stopped*"] \
        [catch {::belstack::study::write_junctions {block stack_switch} {corners {{name tt}}} $results block.spice [::file join [fresh study-junctions-miss] x.tsv] "a test"} message] $message
} -result {{tt	stress_rise_v	1.29	stopped} {{# stopped: without tt hold: error: the transient stopped before its end}} 1 {study: no held_v from the hold bench}}

# power-up
test study-powerup-starts "the operating point starts from the taps, or from out at 1.1 V with every drain at 0 V" -body {
    set sizing {depth 4 hv 5.0}
    list [::belstack::study::start $sizing low nodeset] [::belstack::study::start $sizing low ic] [::belstack::study::start $sizing taps ic]
} -result {{.nodeset v(out)=1.1 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.d3)=0} {.ic v(out)=1.1 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.d3)=0} {.ic v(xdut.d1)=1.25 v(xdut.g2)=1.25 v(xdut.d2)=2.5 v(xdut.g3)=2.5 v(xdut.d3)=3.75 v(xdut.g4)=3.75 v(out)=5}}

test study-powerup-decks "the ramp deck starts hv at 0 V with the trigger low and prints each level twice and both stresses; the release deck holds the low state only for its start" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set corner [::belstack::size::corner $spec tt]
    set ramp [split [::belstack::study::ramp_deck $sizing $corner "* card" 1e-5 2e-5] \n]
    set release [split [::belstack::study::low_deck $sizing $corner "* card" 2e-5] \n]
    list [lsearch -inline -glob $ramp "vhv *"] [lsearch -inline -glob $ramp "vfire *"] [lsearch -inline -glob $ramp "tran *"] \
        [::belstack::confirm::names [join $ramp \n]] [lsearch -inline -glob $release ".ic *"] [lsearch -inline -glob $release "tran *"]
} -result {{vhv hv 0 pwl(0 0 1e-05 {vhv})} {vfire fire 0 0} {tran 1n 3e-05 0 2e-08} {out_ramp_v d1_ramp_v d2_ramp_v d3_ramp_v g2_ramp_v g3_ramp_v g4_ramp_v out_v d1_v d2_v d3_v g2_v g3_v g4_v stress_ramp_v stress_settle_v} {.ic v(out)=1.1 v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.d3)=0} {tran 1n 2e-05 0 2e-08}}

test study-powerup-range "every power-up deck solves its first point by gmin stepping and checks each probed node against the supplies" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set corner [::belstack::size::corner $spec ff_cold]
    set result {}
    foreach deck [list [::belstack::study::ramp_deck $sizing $corner "* card" 1e-5 2e-5] [::belstack::study::op_deck $sizing $corner "* card" taps] \
            [::belstack::study::low_deck $sizing $corner "* card" 2e-5]] {
        lappend result [regexp -line {^\.option method=gear noopiter$} $deck] \
            [lmap {line node} [regexp -all -line -inline {^  echo "error: node (\S+) is outside the supplies by more than 1 V at the operating point"$} $deck] {set node}]
    }
    set result
} -result {1 {out xdut.d1 xdut.d2 xdut.d3 xdut.g1 xdut.g2 xdut.g3 xdut.g4} 1 {out xdut.d1 xdut.d2 xdut.d3 xdut.g1 xdut.g2 xdut.g3 xdut.g4} 1 {out xdut.d1 xdut.d2 xdut.d3 xdut.g1 xdut.g2 xdut.g3 xdut.g4}}

# the recorded deck's top divider segment against the kit's body expression, evaluated from its
# model file at ff_cold for the body voltage and the substrate voltage of the run
test study-powerup-root "the recorded ff_cold deck finds the second root of the kit's resistor, whose top segment there carries current against its voltage, and the supplies check names the upper gates; gmin stepping finds 0 V" -body {
    set f [open tests/cases/powerup_ff_cold_op.sp]
    set deck [string map [list PDK_ROOT $::env(PDK_ROOT)] [read $f]]
    close $f
    set result {}
    foreach {name option} {newton "" gmin " noopiter"} {
        set folder [fresh powerup_root_$name]
        lassign [::belstack::benches::range 4 op] checks outside
        set checked [string map [list ".option method=gear\n" ".option method=gear$option\n" ".endc\n" "[join [concat $checks [::belstack::study::echoes {} $outside]] \n]\n.endc\n"] $deck]
        ::belstack::ngspice::deck $folder $checked $::belstack::confirm::init
        set output [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
        set values {}
        foreach {line vector value} [regexp -all -line -inline {^(v\(\S+\)|@\S+) = (\S+)$} $output] { dict set values $vector $value }
        foreach vector {v(xdut.g4) v(xdut.xrd4.t1) v(xdut.xrd4.t2) @b.xdut.xrd4.brbody[i]} {
            if {![dict exists $values $vector]} { error "no $vector in the run in $folder" }
        }
        set body [expr {[dict get $values v(xdut.xrd4.t1)] - [dict get $values v(xdut.xrd4.t2)]}]
        set current [dict get $values @b.xdut.xrd4.brbody\[i\]]
        if {$name eq "newton"} {
            set cell [::belstack::passives::xhigh sky130 [::belstack::size::corner [::belstack::spec::read spec/stack_switch.spec] ff_cold] 0.35 371.54]
            foreach key {rbody efac bp2 bq2 sub1 sub2 sub3 sub4 sub5} { set $key [::belstack::passives::needed $cell $key] }
            set substrate [expr {-[dict get $values v(xdut.g4)]}]
            set ohms [expr {$rbody * (1 - $bp2 + $bp2 * sqrt(1 + ($bq2 * abs($body) * $efac) ** 2)) \
                * ($sub1 + $sub2 * tanh($sub3 * (min(2 * $substrate, $sub4) + $sub5))) / ($sub1 + $sub2 * tanh($sub3 * $sub5))}]
            lappend result $name [expr {[dict get $values v(xdut.g4)] > 1000}] [expr {$body * $current < 0}] [near $current [expr {$body / $ohms}] 0.01]
        } else {
            lappend result $name [expr {abs([dict get $values v(xdut.g4)]) < 0.01}]
        }
        lappend result [lmap {line node} [regexp -all -line -inline {^error: node (\S+) is outside the supplies by more than 1 V at the operating point$} $output] {set node}]
    }
    set result
} -result {newton 1 1 1 {xdut.g2 xdut.g3 xdut.g4} gmin 1 {}}

# bands at 5 V: out 10 mV, each drain 50 mV
test study-powerup-settled "a run matches the operating point from the taps within 10 mV on out and 1 percent of hv on each drain" -body {
    set reference {out 4.9999 d1 1.25 d2 2.5 d3 3.75 g2 1.25 g3 2.5 g4 3.75}
    set result {}
    foreach {name offset} {out 0.0099 out 0.0101 out -0.0101 d2 0.0499 d2 -0.0501 g3 1.0} {
        lappend result [::belstack::study::settled [dict replace $reference $name [expr {[dict get $reference $name] + $offset}]] $reference 4 5.0]
    }
    lappend result [catch {::belstack::study::settled [dict replace $reference d1 stopped] $reference 4 5.0} message] $message
} -result {yes no no yes no yes 1 {study: d1 is 'stopped', not a level}}

# crossings
test study-crossings "every crossing of process, the passives' pairs, the supply range and the coldest and hottest corner" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set crossings [::belstack::study::crossings $spec]
    set names [lmap crossing $crossings {dict get $crossing name}]
    list [llength $crossings] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end] \
        [lsort -unique [lmap crossing $crossings {list [dict get $crossing res] [dict get $crossing cap]}]] \
        [lsort -unique -real [lmap crossing $crossings {dict get $crossing temp}]] [lsort -unique [lmap crossing $crossings {dict get $crossing vdd}]] \
        [catch {::belstack::study::crossings {vdd {min 1.62 max 1.98} corners {{name tt process tt vdd 1.8 temp 27 res typical cap typical}}}} message] $message
} -result {40 40 tt_1.62V_-40C_high fs_1.98V_125C_low {{high high} {low low}} {-40 125} {1.62 1.98} 1 {study: no corner of the spec sets its passives off typical}}

test study-limits "the rows on the hold and fire benches, the leakage row at the hot corner's temperature and the stretch rows marked" -body {
    set rows [::belstack::study::limits [::belstack::spec::read spec/stack_switch.spec]]
    lmap row $rows {lassign $row name figure sense limit temps stretch; list $name $figure $sense $temps $stretch}
} -result {{stress_off stress_v max {} 0} {fall_time fall_ps max {} 0} {leakage leakage_ua max 125 0} {stress_fire stress_fire_v max {} 1} {hold_level held_v min {} 0} {discharge_level on_v max {} 0} {armed_level armed_v min {} 0} {spread_corners spread_v max {} 1}}

test study-limits-garbled "a row in another unit than its figure, on an unknown bench or with no bench, fails" -body {
    set unit [tightened study-limits-unit fall_time {unit = "ps"} {unit = "ns"}]
    set bench [tightened study-limits-bench fall_time {figure = "fire.fall_ps"} {figure = "scope.fall_ps"}]
    set bare [tightened study-limits-bare fall_time {figure = "fire.fall_ps"} {figure = "fire_fall_ps"}]
    lmap folder [list $unit $bench $bare] {
        list [catch {::belstack::study::limits [::belstack::spec::read [::file join $folder tight.spec]]} message] $message
    }
} -result {{1 {study: the row fall_time is in 'ns', which fall_ps is not}} {1 {study: the row fall_time reads scope.fall_ps, not a figure of the hold or fire bench}} {1 {study: the row fall_time reads fire_fall_ps, not a bench's figure}}}

test study-limits-elsewhere "a row on the cycle bench is left out of the judged rows and named apart" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set moved [tightened study-limits-elsewhere fall_time {figure = "fire.fall_ps"} {figure = "cycle.fall_ps"}]
    set tight [::belstack::spec::read [::file join $moved tight.spec]]
    list [::belstack::study::unjudged $spec] [::belstack::study::unjudged $tight] \
        [lmap row [::belstack::study::limits $tight] {lindex $row 0}]
} -result {sequenced_armed_level {fall_time sequenced_armed_level} {stress_off leakage stress_fire hold_level discharge_level armed_level spread_corners}}

test study-missed "each row is missed just past its limit, the leakage row only when hot, and a stopped bench's figures are not judged" -body {
    set rows [::belstack::study::limits [::belstack::spec::read spec/stack_switch.spec]]
    set hot {name ff_1.98V_125C_low temp 125}
    set result [list [::belstack::study::missed $rows $hot $studytest::inside]]
    foreach {figure outside} {stress_v 1.801 fall_ps 500.1 leakage_ua 1.001 stress_fire_v 1.801 held_v 4.949 on_v 0.0501 armed_v 4.949 spread_v 0.2501} {
        lappend result [::belstack::study::missed $rows $hot [dict replace $studytest::inside $figure $outside]]
    }
    lappend result [::belstack::study::missed $rows {name ff_1.98V_-40C_low temp -40} [dict replace $studytest::inside leakage_ua 1.001]]
    set stopped [dict remove $studytest::inside fall_ps stress_fire_v]
    lappend result [::belstack::study::missed $rows $hot [dict replace $stopped stopped {fire {error: short}}]]
    lappend result [catch {::belstack::study::missed $rows $hot $stopped} message] $message
} -result {{{} {}} {stress_off {}} {fall_time {}} {leakage {}} {{} stress_fire} {hold_level {}} {discharge_level {}} {armed_level {}} {{} spread_corners} {{} {}} {{} {}} 1 {study: ff_1.98V_125C_low has no fall_ps}}

test study-worst-rows "each row's worst crossing within its temperatures, in both orders, and the crossings that miss it" -body {
    set rows {{stress_off stress_v max 1.8 {} 0} {hold_level held_v min 4.95 {} 0} {leakage leakage_ua max 1.0 125 0} {fall_time fall_ps max 500 {} 0}}
    set crossings {{name a temp -40} {name b temp 125} {name c temp 125}}
    set results {a {stress_v 1.5 held_v 4.96 leakage_ua 2.0} b {stress_v 1.9 held_v 4.99 leakage_ua 0.5} c {stress_v 1.6 held_v 4.94 leakage_ua 0.7}}
    set reversed {}
    foreach name [lreverse [dict keys $results]] { dict set reversed $name [dict get $results $name] }
    list [::belstack::study::worst_rows $rows $crossings $results] [::belstack::study::worst_rows $rows [lreverse $crossings] $reversed] \
        [catch {::belstack::study::worst_rows $rows $crossings [dict replace $results a {stress_v x}]} message] $message
} -result {{{stress_off stress_v max 1.8 1.9 b 1} {hold_level held_v min 4.95 4.94 c 1} {leakage leakage_ua max 1.0 0.7 c 0} {fall_time fall_ps max 500 {} {} 0}} {{stress_off stress_v max 1.8 1.9 b 1} {hold_level held_v min 4.95 4.94 c 1} {leakage leakage_ua max 1.0 0.7 c 0} {fall_time fall_ps max 500 {} {} 0}} 1 {worst: a has no finite number (x)}}

# the commands refuse a missing or garbled core before any run
test study-command-core "the extracted and power-up studies need a readable core" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set folder [fresh study-command]
    set sizing [::belstack::size::write [::belstack::size::equations $spec data/gmid] $folder]
    set garbled [studytest::file garbled-command [string map {".ends stack_core" ""} $studytest::core]]
    set none [::file join $folder none.spice]
    set result {}
    foreach arguments [list {} [list --core $none] [list --core $garbled --runs $folder]] what {extracted powerup extracted} {
        lassign [belstack study $what spec/stack_switch.spec $sizing {*}$arguments] status output
        lappend result [list $status [string map [list $none NONE $garbled GARBLED] [lindex [split $output \n] 0]]]
    }
    set result
} -result {{1 {belstack: study: extracted needs --core PATH}} {1 {belstack: study: the core NONE cannot be read}} {1 {belstack: study: the core in GARBLED has no .ends}}}

test study-command-block "the power-up study takes exactly one of a core and a block, and the power-up and crossings studies refuse a missing or garbled block" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set folder [fresh study-command-block]
    set sizing [::belstack::size::write [::belstack::size::equations $spec data/gmid] $folder]
    set garbled [studytest::file garbled-block ".subckt stack_switch hv out vdd vss fire\nR1 hv out 1k\n"]
    set none [::file join $folder none.spice]
    set result {}
    foreach arguments [list {} [list --core $none --block $none] [list --block $none] [list --block $garbled --runs $folder] [list --block $garbled --runs $folder]] \
            what {powerup powerup powerup powerup crossings} {
        lassign [belstack study $what spec/stack_switch.spec $sizing {*}$arguments] status output
        lappend result [list $status [string map [list $none NONE $garbled GARBLED] [lindex [split $output \n] 0]]]
    }
    set result
} -result {{1 {belstack: study: powerup needs one of --core PATH and --block PATH}} {1 {belstack: study: powerup needs one of --core PATH and --block PATH}} {1 {belstack: study: the block NONE cannot be read}} {1 {belstack: study: the block in GARBLED has no .ends}} {1 {belstack: study: the block in GARBLED has no .ends}}}

# the turn-on capacitor sweep
namespace eval studytest {
    variable figures {stress_v 1.40 spread_v 0.03 spread_armed_v 0.03 stress_rearm_v 1.40 stress_fall_v 1.30 stress_rise_v 1.20 armed_v 4.98}
}

test study-misdrawn "a capacitor drawn below its size has its side times the factor's root, up to the grid, and about that factor of capacitance" -body {
    set sizing {depth 4 turn_on {sides {12.775 10.83 15.9}}}
    set down [::belstack::study::misdrawn $sizing 2 0.1]
    set half [::belstack::study::misdrawn $sizing 4 0.5]
    set same [::belstack::study::misdrawn $sizing 3 1]
    # 12.775 x 0.31623 = 4.0398, up to 4.04; 15.9 x 0.70711 = 11.2430, up to 11.245
    set typical [::belstack::size::typical [::belstack::spec::read spec/stack_switch.spec]]
    set ratio [expr {[::belstack::passives::mim sky130 $typical 11.245 11.245] / [::belstack::passives::mim sky130 $typical 15.9 15.9]}]
    list [dict get $down turn_on sides] [::belstack::study::cap_units $sizing 2 0.1] [dict get $half turn_on sides] [dict get $same turn_on sides] \
        [::belstack::study::cap_units $sizing 3 1] [expr {$ratio > 0.49 && $ratio < 0.51}]
} -result {{4.04 10.83 15.9} {1 4.04} {12.775 10.83 11.245} {12.775 10.83 15.9} {1 10.83} 1}

test study-misdrawn-copies "a capacitor drawn above its size is that many copies of its MIM on the same nets, and every other line stays" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set sizing [::belstack::size::equations $spec data/gmid]
    set side [lindex [dict get $sizing turn_on sides] 1]
    set drawn [::belstack::study::misdrawn $sizing 3 3]
    set lines [split [dict get $drawn netlist] \n]
    set sized [split [::belstack::netlist::text $sizing] \n]
    set copies [lsearch -all -inline -glob $lines "xct3*"]
    set at [lsearch -glob $lines "xct3 *"]
    list [::belstack::study::cap_units $sizing 3 3] [dict get $drawn turn_on sides] [expr {$copies eq [list "xct3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" \
        "xct3_2 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" "xct3_3 g3 g1 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"]}] \
        [expr {[lreplace $lines $at+1 $at+2] eq $sized}] [expr {[::belstack::confirm::block $drawn] eq [dict get $drawn netlist]}]
} -result [list [list 3 10.83] {12.775 10.83 15.9} 1 1 1]

test study-misdrawn-garbled "a gate without a turn-on capacitor, a factor that is not positive or a part copy fails" -body {
    set sizing {depth 4 turn_on {sides {12.775 10.83 15.9}}}
    lmap arguments {{1 10} {5 10} {x 10} {3 0} {3 -2} {3 ten} {3 2.5}} {
        list [catch {::belstack::study::misdrawn $sizing {*}$arguments} message] $message
    }
} -result {{1 {study: g1 has no turn-on capacitor}} {1 {study: g5 has no turn-on capacitor}} {1 {study: gx has no turn-on capacitor}} {1 {study: the factor '0' is not a positive number}} {1 {study: the factor '-2' is not a positive number}} {1 {study: the factor 'ten' is not a positive number}} {1 {study: the factor 2.5 is above 1 and not a whole number of copies}}}

proc studytest::sweep {entries} {
    set results {}
    foreach entry $entries {
        lassign $entry gate factor corner stress
        dict set results [list $gate $factor $corner] [list ran [dict replace $studytest::figures stress_v $stress]]
    }
    return $results
}

test study-nearest "the factors nearest 1 that miss the limit, each at its worst corner, in both orders" -body {
    set entries {
        {4 1 tt 1.9} {4 2 tt 1.70} {4 2 ss_cold 1.79} {4 5 tt 1.81} {4 5 ss_cold 1.85} {4 10 tt 1.95} {4 10 ss_cold 1.90}
        {4 0.5 tt 1.75} {4 0.2 ss_hot 1.82} {4 0.2 tt 1.81} {4 0.1 tt 2.0} {3 2 tt 2.5} {0 1 tt 1.95}
    }
    list [::belstack::study::nearest [studytest::sweep $entries] 4 stress_v max 1.8 {}] \
        [::belstack::study::nearest [studytest::sweep [lreverse $entries]] 4 stress_v max 1.8 {}]
} -result {{{5 1.85 ss_cold} {0.2 1.82 ss_hot}} {{5 1.85 ss_cold} {0.2 1.82 ss_hot}}}

test study-nearest-past "a value just past the limit misses it and one on it does not, only at the named corners" -body {
    set results [studytest::sweep {{2 2 tt 1.8} {2 5 tt 1.8001} {2 0.5 ss_cold 1.9} {2 0.2 tt 1.8001}}]
    list [::belstack::study::nearest $results 2 stress_v max 1.8 {}] [::belstack::study::nearest $results 2 stress_v max 1.8 tt] \
        [::belstack::study::nearest $results 2 stress_v max 2.0 {}] [::belstack::study::nearest $results 2 stress_v min 1.8 {}]
} -result {{{5 1.8001 tt} {0.5 1.9 ss_cold}} {{5 1.8001 tt} {0.2 1.8001 tt}} {{} {}} {{} {}}}

test study-nearest-ties "equal values at one factor go to the first corner by name, whichever comes first" -body {
    set one [studytest::sweep {{2 5 tt 1.9} {2 5 ss_cold 1.9}}]
    set two [studytest::sweep {{2 5 ss_cold 1.9} {2 5 tt 1.9}}]
    list [::belstack::study::nearest $one 2 stress_v max 1.8 {}] [::belstack::study::nearest $two 2 stress_v max 1.8 {}]
} -result {{{5 1.9 ss_cold} {}} {{5 1.9 ss_cold} {}}}

test study-nearest-garbled "a stopped run decides nothing, and a missing or garbled figure or outcome fails" -body {
    set results [studytest::sweep {{2 5 tt 1.9}}]
    dict set results {2 2 tt} {stopped {error: the transient stopped before its end}}
    set result [list [::belstack::study::nearest $results 2 stress_v max 1.8 {}]]
    foreach outcome [list [list ran [dict remove $studytest::figures stress_v]] [list ran [dict replace $studytest::figures stress_v 1,9]] {maybe {}}] {
        dict set results {2 2 tt} $outcome
        lappend result [list [catch {::belstack::study::nearest $results 2 stress_v max 1.8 {}} message] $message]
    }
    lappend result [list [catch {::belstack::study::nearest $results 2 stress_v most 1.8 {}} message] $message]
} -result {{{5 1.9 tt} {}} {1 {study: g2 at 2 times, tt: no stress_v}} {1 {study: g2 at 2 times, tt: stress_v is '1,9', not a number}} {1 {study: g2 at 2 times, tt: 'maybe' is not a run's outcome}} {1 {study: sense must be max or min, not most}}}

test study-vds-rows "the rows on the held stress and spread, the Monte Carlo row at the typical corner and the stretch row marked" -body {
    ::belstack::study::vds_rows [::belstack::spec::read spec/stack_switch.spec]
} -result {{stress_off stress_v 1.8 {} 0 0} {vds_spread spread_v 0.25 tt 0 40} {spread_corners spread_v 0.25 {} 1 0}}

test study-vds-rows-garbled "a row over samples with another statistic or a garbled count fails" -body {
    set statistic [tightened study-vds-statistic vds_spread {statistic = "3sigma"} {statistic = "sigma"}]
    set count [tightened study-vds-count vds_spread {samples = 40} {samples = 1}]
    lmap folder [list $statistic $count] {
        list [catch {::belstack::study::vds_rows [::belstack::spec::read [::file join $folder tight.spec]]} message] $message
    }
} -result {{1 {study: the row vds_spread takes sigma, where the sweep computes mean plus three sigma}} {1 {study: the row vds_spread has '1' samples, not a count of at least 2}}}

test study-seeded "the statistic over the seeds against a hand calculation, a stopped seed counted apart, and too few or a missing figure fails" -body {
    set outcomes {}
    foreach seed {1 2 3} value {0.10 0.12 0.14} { dict set outcomes $seed [list ran [list spread_v $value]] }
    dict set outcomes 4 {stopped {error: short}}
    # mean 0.12, sigma 0.02, mean plus 3 sigma 0.18
    set result [list [lmap value [::belstack::study::seeded $outcomes spread_v] {format %.4g $value}]]
    lappend result [list [catch {::belstack::study::seeded [dict create 1 {ran {spread_v 0.1}} 2 {stopped x}] spread_v} message] $message]
    lappend result [list [catch {::belstack::study::seeded [dict replace $outcomes 2 {ran {stress_v 1.4}}] spread_v} message] $message]
} -result {{0.12 0.02 0.18 1} {1 {study: 1 of 2 seeds ran, too few for a statistic}} {1 {study: seed 2 has no spread_v}}}

test study-caps-write "the sweep names the deciding factors of each row and its seeds' statistic, writes every factor of each capacitor with the sized run at 1, groups a guarded error and a stopped run by case, and a missing run fails" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set typical [::belstack::size::typical $spec]
    dict set spec corners [list $typical]
    set sizing {block stack_switch kit sky130 depth 2 turn_on {sides {12.775}}}
    set results {}
    foreach factor $::belstack::study::cap_factors {
        set gate [expr {$factor == 1 ? 0 : 2}]
        set values [dict replace $studytest::figures stress_v [expr {$factor >= 10 ? 1.9 : 1.4}] spread_v [expr {$factor <= 0.2 || $factor >= 20 ? 0.3 : 0.03}]]
        dict set results [list $gate $factor tt] [list ran $values]
    }
    dict set results {2 1000 tt} {stopped {error: the transient stopped before its end}}
    dict set results {2 500 tt} [list ran [dict replace $studytest::figures stress_v 1.9 spread_v 0.3 errors {rearm_us {still off}}]]
    set mc {}
    foreach seed {1 2 3} low {0.10 0.12 0.14} high {0.20 0.25 0.30} {
        dict set mc {2 10 tt} $seed [list ran [list spread_v $low]]
        dict set mc {2 20 tt} $seed [list ran [list spread_v $high]]
    }
    lassign [::belstack::study::write_caps $sizing $spec $results $mc [::file join [fresh study-caps] x.tsv] "a test"] path summary notes
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set table [lsearch -all -inline -glob $lines "xct2*"]
    dict unset results {0 1 tt}
    list $summary $notes [llength $table] [lrange [split [lindex $table 3] \t] 0 7] [lrange [split [lindex $table 7] \t] 0 5] \
        [lrange [split [lindex $table end] \t] 6 7] \
        [catch {::belstack::study::write_caps $sizing $spec $results $mc [::file join [fresh study-caps-miss] x.tsv] "a test"} message] $message
} -result {{{row stress_off (stress_v at most 1.8 V at any corner, nominal run) missed: xct2 from 10 times up (1.9 V at tt), none down} {row vds_spread (spread_v at most 0.25 V at tt, nominal run) missed: xct2 from 20 times up (0.3 V at tt), from 0.2 times down (0.3 V at tt)} {row vds_spread over 40 mismatch seeds: xct2 at 10 times at tt, 3 of 3 seeds: mean 0.12 V, sigma 0.02 V, mean plus 3 sigma 0.18 V, met; xct2 at 20 times at tt, 3 of 3 seeds: mean 0.25 V, sigma 0.05 V, mean plus 3 sigma 0.4 V, missed} {stretch row spread_corners (spread_v at most 0.25 V at any corner, nominal run) missed: xct2 from 20 times up (0.3 V at tt), from 0.2 times down (0.3 V at tt)}} {{error: rearm_us: still off (xct2 x500 at every corner)} {stopped: error: the transient stopped before its end (xct2 x1000 at every corner)}} 13 {xct2 g2 1 1 12.775 334.1 tt 1.4} {xct2 g2 20 20 12.775 6682.2} {tt stopped} 1 {study: no run of xct2 at 1 times at tt}}

test study-grouped "notes are grouped by note and case, with every corner named as such and a part of them listed" -body {
    set notes {
        {{error: rearm_us: still off} {xct4 x10} ss_cold} {{error: rearm_us: still off} {xct4 x20} tt}
        {{error: rearm_us: still off} {xct4 x20} ss_cold} {{stopped: short} sized tt}
    }
    list [::belstack::study::grouped $notes {tt ss_cold}] [::belstack::study::grouped $notes {tt ss_cold ff_hot}] [::belstack::study::grouped {} tt]
} -result {{{error: rearm_us: still off (xct4 x10 at ss_cold; xct4 x20 at every corner)} {stopped: short (sized at tt)}} {{error: rearm_us: still off (xct4 x10 at ss_cold; xct4 x20 at tt, ss_cold)} {stopped: short (sized at tt)}} {}}

test study-caps-recorded "each divider fault draws the capacitor and factor that the recorded sweep shows first missing its row" -body {
    set f [open tests/cases/divider_cap_sweep.tsv]
    set lines [split [read $f] \n]
    close $f
    set chosen {}
    foreach {start pattern} {
        {# row stress_off (*} {xct(\d) from (\d+) times up}
        {# row vds_spread over *} {xct(\d) at (\d+) times at tt, \d+ of \d+ seeds: [^;]*, missed}
    } {
        set least {}
        foreach {match gate factor} [regexp -all -inline $pattern [lsearch -inline -glob $lines $start]] {
            if {![llength $least] || $factor < [lindex $least 1]} { set least [list $gate $factor] }
        }
        lappend chosen $least
    }
    set drawn {}
    foreach name {divider_cap_stress divider_cap_spread} {
        set f [open tests/faults/$name.patch]
        set patch [read $f]
        close $f
        set gates [lsort -unique [lmap {match gate} [regexp -all -inline {if \{\$i == (\d)\}} $patch] {set gate}]]
        set copies [lsort -unique [lmap {match count} [regexp -all -inline {copy <= (\d+)} $patch] {set count}]]
        lappend drawn [list $gates $copies]
    }
    list $chosen [expr {$chosen eq $drawn}]
} -result {{{4 5} {4 20}} 1}
