namespace eval gatetest {
    # a corner of round numbers: 100 fF of stacked gate, 20 fF of it to the drain, a 0.5 V threshold
    variable values {vdd 1.8 cg 100e-15 cgd 20e-15 channel 15e-15 vth 0.5}

    proc fF {value} {
        format %.2f [expr {$value * 1e15}]
    }
}

# M4 of four on 5.0 V: tap 3.75 V, share 1.25 V; with C 300 fF and CM 200 fF the kick is
# (300*1.8 + 200*0.5)/600 = 1.0667 V and the peak (300*5.55 - 20*1.25 + 200*0.5)/600 = 2.9 V
test gate-charge "kick and peak of the top gate against a hand calculation" -body {
    lassign [::belstack::gate::charge $gatetest::values 300e-15 200e-15 4 4 5.0] kick peak
    list [format %.4f $kick] [format %.4f $peak]
} -result {1.0667 2.9000}

# with C 20 fF the gate capacitor would hold the kick at (36 + 500)/1120 = 0.479 V, under its
# threshold, where it holds no channel: the kick is 20*1.8/120 = 0.3 V
test gate-charge-below "a kick under the gate capacitor's threshold leaves it out" -body {
    format %.4f [lindex [::belstack::gate::charge $gatetest::values 20e-15 1e-12 4 4 5.0] 0]
} -result 0.3000

test gate-charge-order "a lower device on the same capacitors peaks lower by its tap's share" -body {
    set top [lindex [::belstack::gate::charge $gatetest::values 300e-15 200e-15 4 4 5.0] 1]
    set middle [lindex [::belstack::gate::charge $gatetest::values 300e-15 200e-15 3 4 5.0] 1]
    format %.4f [expr {$top - $middle}]
} -result 0.6250

# the top gate capacitor at a reach of 0.75 is three times cg*vdd/(vdd - vth) = 3 * 100 * 1.8 / 1.3 fF
test gate-design "every upper device gets the asked drive, the top gate capacitor its reach, the others no higher peak" -body {
    lassign [::belstack::gate::design $gatetest::values 1.2 4 5.0 5e-15] network peak
    set drives {}
    set peaks {}
    set i 1
    foreach pair $network {
        incr i
        lassign $pair c cm
        lappend drives [format %.4f [::belstack::gate::drive $gatetest::values $c $cm $i 4 5.0]]
        lappend peaks [expr {[lindex [::belstack::gate::charge $gatetest::values $c $cm $i 4 5.0] 1] <= $peak + 1e-9}]
    }
    list $drives $peaks [gatetest::fF [lindex $network end 1]] [expr {[lindex $network 0 1] >= 5e-15}]
} -result {{1.2000 1.2000 1.2000} {1 1 1} 415.38 1}

test gate-design-floor "a lower gate that peaks under the top one at the floor keeps the floor" -body {
    lassign [::belstack::gate::design $gatetest::values 1.2 4 5.0 5e-15] network
    gatetest::fF [lindex $network 0 1]
} -result 5.00

test gate-design-limits "a drive at the gate capacitor's threshold or at vdd is refused" -body {
    list [catch {::belstack::gate::design $gatetest::values 0.5 4 5.0 5e-15} one] $one \
        [catch {::belstack::gate::design $gatetest::values 1.8 4 5.0 5e-15} two] [string match "*between*" $two]
} -result {1 {gate: a drive of 0.5 V must lie between the gate capacitor's threshold 0.5 V and vdd 1.8 V} 1 1}

test gate-design-garbled "a corner without a threshold fails" -body {
    ::belstack::gate::design {vdd 1.8 cg 100e-15 cgd 20e-15 channel 15e-15} 1.2 4 5.0 5e-15
} -returnCodes error -match glob -result {*vth*}

# the clamp's bleed against a second simulation: the kit's diode-connected 0.42/4 um nfet_01v8 at tt
# takes 1 pF from 2.1 V down to 1.62 V in ngspice, and the table's currents integrate the same
test gate-bleed "the clamp's bleed time against a transient of the clamp on 1 pF" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set corner [::belstack::size::typical $spec]
    set table [::belstack::table::load data/gmid/[::belstack::tables::name nfet_01v8 $corner].tsv]
    set predicted [::belstack::gate::bleed $table 4 0.42 1e-12 2.1 1.62]
    set text "clamp bleed\n[::belstack::kit::header sky130 $corner]"
    append text "xk g g 0 0 sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1\n"
    append text "c1 g 0 1p\n.ic v(g)=2.1\n.control\ntran 10p 200n uic\nmeas tran down when v(g)=1.62 fall=1\n"
    append text "echo \"down = \$&down\"\n.endc\n.end\n"
    set deck [::belstack::ngspice::deck [fresh gate-bleed] $text]
    regexp -line {^down = (\S+)$} [lindex [::belstack::ngspice::run [list $deck]] 0] -> simulated
    set ratio [expr {$predicted / $simulated}]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "within" : "ratio $ratio"}
} -result within

test gate-bleed-none "a peak under the level takes no time" -body {
    set spec [::belstack::spec::read spec/stack_switch.spec]
    set table [::belstack::table::load data/gmid/[::belstack::tables::name nfet_01v8 [::belstack::size::typical $spec]].tsv]
    ::belstack::gate::bleed $table 4 0.42 1e-12 1.5 1.62
} -result 0.0
