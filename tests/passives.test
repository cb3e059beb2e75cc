# the kit's passives as read from its model files, against ngspice runs of the kit's own devices

namespace eval passivestest {
    variable corners {
        tt {name tt process tt vdd 1.8 temp 27 res typical cap typical}
        hh {name hh process tt vdd 1.8 temp 27 res high cap high}
    }
    variable resistors {1 {0.35 100} 2 {1.41 3} 3 {5.73 2}}
    variable capacitors {4 {10 20} 5 {5 5}}
    variable junctions {6 0 7 2}
    variable temperatures {-40 125}
    variable results {}

    proc corner {name} {
        variable corners
        dict get $corners $name
    }

    # one deck per corner, named after the library section that matches it
    proc deck {section} {
        variable resistors
        variable capacitors
        variable junctions
        variable temperatures
        set lines [list "* passives at $section" ".lib [::belstack::kit::library sky130] $section"]
        dict for {index size} $resistors {
            lassign $size w l
            lappend lines "v$index n$index 0 1e-3" "x$index n$index 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l"
        }
        dict for {index size} $capacitors {
            lassign $size w l
            lappend lines "v$index n$index 0 dc 0 ac 1" "x$index n$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        }
        dict for {index bias} $junctions {
            lappend lines "v$index n$index 0 dc $bias ac 1" "d$index 0 n$index pw2dn_check area=300 pj=70"
        }
        # ngspice warns that ikr = 0 disables the knee, and the runner voids any run with a warning,
        # so the line is taken out here
        set card [::belstack::passives::card sky130 sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_check]
        lappend lines [regsub -line {^\+ ikr = \{0/1e-12\}\n} $card ""]
        lappend lines .control op
        foreach index [dict keys $resistors] {
            lappend lines "let value = -1e-3/i(v$index)" "echo \"measured r$index 27 \$&value\""
        }
        lappend lines "ac lin 1 1e6 1e6"
        foreach index [concat [dict keys $capacitors] [dict keys $junctions]] {
            lappend lines "let value = abs(imag(i(v$index)))/(2*pi*1e6)" "echo \"measured c$index 27 \$&value\""
        }
        foreach temp $temperatures {
            lappend lines "option temp=$temp" op
            foreach index [dict keys $resistors] {
                lappend lines "let value = -1e-3/i(v$index)" "echo \"measured r$index $temp \$&value\""
            }
        }
        lappend lines .endc .end
        ::belstack::ngspice::deck [fresh passives-$section] [join $lines \n]\n
    }

    # both corners run together the first time a result is asked for, and a failed run is not repeated
    proc measured {section name temp} {
        variable results
        variable failure
        if {[info exists failure]} { error $failure }
        if {![dict size $results]} {
            if {[catch {::belstack::ngspice::run [list [deck tt] [deck hh]]} logs]} {
                set failure $logs
                error $failure
            }
            foreach corner {tt hh} log $logs {
                foreach {match key at value} [regexp -all -inline -line {^measured (\S+) (\S+) (\S+)$} $log] {
                    dict set results $corner "$key $at" $value
                }
            }
        }
        dict get $results $section "$name $temp"
    }

    # a kit tree of links to the installed files, for damaging one of them
    proc kit {name} {
        set tree [fresh $name]
        set source [file join $::env(PDK_ROOT) sky130A libs.tech combined]
        set combined [file join $tree sky130A libs.tech combined]
        file mkdir [file join $combined continuous]
        file link -symbolic [file join $combined sky130.lib.spice] [file join $source sky130.lib.spice]
        foreach path [glob [file join $source continuous *.spice]] {
            file link -symbolic [file join $combined continuous [file tail $path]] $path
        }
        return $tree
    }

    proc rewrite {tree name from to} {
        set path [file join $tree sky130A libs.tech combined continuous $name]
        set f [open $path]
        set text [read $f]
        close $f
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} { error "$name has no '$from'" }
        file delete $path
        set f [open $path w]
        puts -nonewline $f $changed
        close $f
    }

    # the call, made with PDK_ROOT pointing at a kit tree of the test's own
    proc refused {tree script} {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $tree
        set failed [catch {uplevel 1 $script} message]
        set ::env(PDK_ROOT) $saved
        list $failed $message
    }
}

test passives-evaluate "spice expressions read as ngspice reads .param lines" -body {
    set values {a 2.0 b -3.0}
    lmap expression {
        {1+2*3} {2**3**2} {8/2/2} {3-2**2} {-2*3**2} {a*-b} {(a+b)/4} {1.5e-3*2e3} {2k+1meg}
        {max(a,b,0.5)+min(a,b)} {sqrt(16)+abs(b)} {exp(0)+log(1)} {tanh(0)} {pwr(-2,3)} {2**-1} {1/4}
    } {::belstack::passives::evaluate $expression $values}
} -result {7.0 64.0 2.0 -1.0 -18.0 6.0 -0.25 3.0 1002000.0 -1.0 7.0 1.0 0.0 8.0 0.5 0.25}

test passives-unknown-name "an expression with a name that is not defined is refused, naming it" -body {
    list [catch {::belstack::passives::evaluate {2*sw_nonesuch+1} {sw_other 1.0}} message] $message
} -result {1 {sw_nonesuch is not defined}}

test passives-unknown-function "an unknown function, a stray character and a minus on a power's base are refused" -body {
    lmap expression {{pow(2,3)} {2#3} {-2**2}} {
        list [catch {::belstack::passives::evaluate $expression {}} message] $message
    }
} -result {{1 {pow is not a known function}} {1 {cannot read '#3'}} {1 {cannot read {-2**2}: a sign before a power is ambiguous}}}

test passives-params "corner parameters come from the fet, res and cap files and the global derivations" -body {
    # parameters_res_high.spice: {2000.0+corner_factor*300.0}; parameters_fet_ss.spice: sw_pw_dnw_cj
    # {0.0003824+corner_factor*8.069999999999996e-05}; models_global.spice divides it by 3.824e-4
    set tt [::belstack::passives::params sky130 [passivestest::corner tt]]
    set hh [::belstack::passives::params sky130 [passivestest::corner hh]]
    set ss [::belstack::passives::params sky130 {name ss process ss res high cap high}]
    list [dict get $tt sw_sky130_fd_pr__res_xhigh_po_rs] [dict get $hh sw_sky130_fd_pr__res_xhigh_po_rs] \
        [dict get $tt mc_pr_switch] [dict get $tt sw_func_pw_dnw_cj] \
        [near [dict get $ss sw_func_pw_dnw_cj] [expr {(0.0003824 + 8.07e-05) / 3.824e-4}] 1e-9] \
        [near [dict get $hh sw_cap_mim_ca] 2.23e-15 1e-9]
} -result {2000.0 2300.0 0.0 1.0 1 1}

foreach section {tt hh} {
    test passives-resistor-$section "the xhigh poly resistor matches an ngspice op of the kit device at $section" -body {
        set result {}
        dict for {index size} $passivestest::resistors {
            set value [::belstack::passives::resistor sky130 [passivestest::corner $section] {*}$size]
            lappend result [near $value [passivestest::measured $section r$index 27] 0.005]
        }
        set result
    } -result {1 1 1}
}

test passives-resistor-parts "the resistor is its body and two heads" -body {
    set parts [::belstack::passives::resistor_parts sky130 [passivestest::corner tt] 0.35 100]
    list [near [dict get $parts body] 737157.0 1e-5] [near [dict get $parts head] 111.95 1e-4] \
        [expr {[::belstack::passives::resistor sky130 [passivestest::corner tt] 0.35 100] ==
               [dict get $parts body] + 2 * [dict get $parts head]}]
} -result {1 1 1}

test passives-simulated "the simulated value keeps the body flat and the heads on their tc, as ngspice does" -body {
    set result {}
    foreach temp $passivestest::temperatures {
        dict for {index size} $passivestest::resistors {
            set value [::belstack::passives::simulated sky130 [passivestest::corner tt] {*}$size $temp]
            lappend result [near $value [passivestest::measured tt r$index $temp] 2e-4]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test passives-ratio "the actual over the simulated value follows the tc1, tc2 and tnom of the model file" -body {
    # models_resistors.spice, sky130_fd_pr__res_xhigh_po: resbody tc1 = -1.47e-3-5e-7*rs, tc2 = 2.7e-6,
    # tnom = 25, with rs = 2000 at tt (parameters_res_nom.spice); reshead tc1 = -4.3e-4, tc2 = -1.3e-5, tnom = 25
    set result {}
    foreach temp $passivestest::temperatures {
        foreach size {{0.35 100} {5.73 2}} {
            set parts [::belstack::passives::resistor_parts sky130 [passivestest::corner tt] {*}$size]
            set delta [expr {$temp - 25.0}]
            set body [expr {1 + (-1.47e-3 - 5e-7 * 2000) * $delta + 2.7e-6 * $delta ** 2}]
            set head [expr {1 - 4.3e-4 * $delta - 1.3e-5 * $delta ** 2}]
            set heads [expr {2 * [dict get $parts head] * $head}]
            set expected [expr {([dict get $parts body] * $body + $heads) / ([dict get $parts body] + $heads)}]
            lappend result [near [::belstack::passives::ratio sky130 [passivestest::corner tt] {*}$size $temp] $expected 1e-9]
        }
    }
    lappend result [expr {[::belstack::passives::ratio sky130 [passivestest::corner tt] 0.35 100 -40] > 1.17}]
    lappend result [expr {[::belstack::passives::ratio sky130 [passivestest::corner tt] 0.35 100 125] < 0.79}]
} -result {1 1 1 1 1 1}

foreach section {tt hh} {
    test passives-mim-$section "the mim capacitor matches an ngspice ac current at $section" -body {
        set result {}
        dict for {index size} $passivestest::capacitors {
            set value [::belstack::passives::mim sky130 [passivestest::corner $section] {*}$size]
            lappend result [near $value [passivestest::measured $section c$index 27] 0.01]
        }
        set result
    } -result {1 1}
}

test passives-diode "the pw2dn junction parameters are evaluated per um2 and um" -body {
    # models_diodes.spice: cj = {sw_pw_dnw_cj*1e-12}, cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj};
    # sw_pw_dnw_cj is 0.0003824 at tt (parameters_fet_tt.spice)
    set diode [::belstack::passives::diode sky130 sky130_fd_pr__model__parasitic__diode_pw2dn [passivestest::corner tt]]
    list [near [dict get $diode cj] 3.824e-16 1e-9] [near [dict get $diode cjsw] 3.743e-16 1e-9] \
        [dict get $diode mj] [dict get $diode pb] [dict get $diode mjsw] [dict get $diode php]
} -result {1 1 0.33982 0.58758 0.23357 0.5348}

test passives-junction "the junction capacitance at reverse bias matches a hand calculation" -body {
    # the pw2dn numbers of models_diodes.spice at tt, for 300 um2 and 70 um at 2 V
    set diode [::belstack::passives::diode sky130 sky130_fd_pr__model__parasitic__diode_pw2dn [passivestest::corner tt]]
    set bottom [expr {3.824e-16 * 300 / (1 + 2 / 0.58758) ** 0.33982}]
    set side [expr {3.743e-16 * 70 / (1 + 2 / 0.5348) ** 0.23357}]
    list [near [::belstack::passives::junction $diode 300 70 2] [expr {$bottom + $side}] 1e-9] \
        [near [::belstack::passives::junction $diode 300 70 0] [expr {3.824e-16 * 300 + 3.743e-16 * 70}] 1e-9] \
        [catch {::belstack::passives::junction $diode 300 70 -0.3}]
} -result {1 1 1}

test passives-card "the bench card has cj as the kit writes it and no rs" -body {
    set card [::belstack::passives::card sky130 sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_junction]
    list [lindex [split $card \n] 0] [regexp -line {^\+ rs\s*=} $card] [regexp -line {^\+ cj = \{sw_pw_dnw_cj\*1e-12\}$} $card] \
        [regexp -line {^\+ bv = \{16.38/\(1\+0.3\*\(sw_func_pw_dnw_cj-1\)\)\}$} $card]
} -result {{.model pw2dn_junction d} 0 1 1}

test passives-card-ngspice "the card's capacitance in ngspice matches the junction at 0 and 2 V" -body {
    set diode [::belstack::passives::diode sky130 sky130_fd_pr__model__parasitic__diode_pw2dn [passivestest::corner tt]]
    set result {}
    dict for {index bias} $passivestest::junctions {
        lappend result [near [::belstack::passives::junction $diode 300 70 $bias] [passivestest::measured tt c$index 27] 0.01]
    }
    set result
} -result {1 1}

test passives-card-local "a card whose parameters use the subcircuit's own names is refused" -body {
    list [catch {::belstack::passives::card sky130 sky130_fd_pr__model__parasitic__diode_ps2dn__extended_drain x} message] \
        [string match "*models_diodes.spice line*: mj = *uses sky130_fd_pr__nfet_20v0_zvt_mjdnwpsubjunction_mult*" $message]
} -result {1 1}

test passives-missing-file "a kit without its res-high parameter file is refused, naming the file" -body {
    set tree [passivestest::kit passives-missing-file]
    file delete [file join $tree sky130A libs.tech combined continuous parameters_res_high.spice]
    lassign [passivestest::refused $tree {::belstack::passives::resistor sky130 [passivestest::corner hh] 1.41 3}] failed message
    list $failed [string match "cannot read */continuous/parameters_res_high.spice" $message]
} -result {1 1}

test passives-missing-parameter "a parameter that no file defines is refused, naming it and the file that uses it" -body {
    set tree [passivestest::kit passives-missing-parameter]
    passivestest::rewrite $tree parameters_fet_tt.spice ".param sw_pw_dnw_cj =" ".param sw_pw_dnw_cj_gone ="
    lassign [passivestest::refused $tree {::belstack::passives::params sky130 [passivestest::corner tt]}] failed message
    list $failed [string match "*/models_global.spice line*: sw_func_pw_dnw_cj = *: sw_pw_dnw_cj is not defined" $message]
} -result {1 1}

test passives-garbled "a .param line without its closing brace is refused, naming the file and the parameter" -body {
    set tree [passivestest::kit passives-garbled]
    passivestest::rewrite $tree parameters_res_nom.spice "{2000.0+corner_factor*0.0}" "\{2000.0+corner_factor*0.0"
    lassign [passivestest::refused $tree {::belstack::passives::resistor sky130 [passivestest::corner tt] 1.41 3}] failed message
    list $failed [string match "*/parameters_res_nom.spice line*: the value of sw_sky130_fd_pr__res_xhigh_po_rs has no closing \{" $message]
} -result {1 1}

test passives-unknown-name-in-file "a parameter file that uses an unknown name is refused, naming the file, the parameter and the name" -body {
    set tree [passivestest::kit passives-unknown-name-in-file]
    passivestest::rewrite $tree parameters_res_nom.spice "{2000.0+corner_factor*0.0}" "{2000.0+corner_fator*0.0}"
    lassign [passivestest::refused $tree {::belstack::passives::resistor sky130 [passivestest::corner tt] 1.41 3}] failed message
    list $failed [string match "*/parameters_res_nom.spice line*: sw_sky130_fd_pr__res_xhigh_po_rs = *: corner_fator is not defined" $message]
} -result {1 1}

test passives-unknown-res "a corner whose res is not typical, high or low is refused" -body {
    list [catch {::belstack::passives::params sky130 {name odd process tt res medium cap typical}} message] $message
} -result {1 {corner odd has res medium, not one of typical high low}}

# bottom-wall and sidewall cards
namespace eval passivestest {
    # a 100 fF node on one pw2dn junction of 183 um2 and 55.4 um, driven down from 0.3 V by 5 nA
    # (FALL), or the junction alone under a 0.2 to 0.35 V ramp for its charge (RAMP)
    proc junction_deck {name kind cards temp} {
        set corner [dict create name tt process tt vdd 1.8 temp $temp res typical cap typical]
        set lines [list "* pw2dn junction, $name" [::belstack::kit::header sky130 $corner]]
        if {$cards eq "one"} {
            set elements [list "d1 n 0 pw2dn_one area=183 pj=55.4"]
            set card [::belstack::passives::card sky130 sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_one]
        } else {
            set elements [list "d1 n 0 pw2dn_two_bottom area=183 pj=55.4" "d2 n 0 pw2dn_two_sidewall area=183 pj=55.4"]
            set card [::belstack::passives::cards sky130 sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_two]
        }
        # the IKR notice of ikr = 0 is taken out, since the runner voids a run with any other warning
        lappend lines {*}$elements [regsub -all -line {^\+ ikr = \{0/1e-12\}\n} $card\n ""] ".option method=gear"
        if {$kind eq "fall"} {
            lappend lines "i1 n 0 5n" "c1 n 0 100f" ".ic v(n)=0.3" .control "tran 1n 20u 0 20n uic" \
                {let last = v(n)[length(time)-1]} {echo "last $&last"}
        } else {
            lappend lines "v1 n 0 pwl(0 0.2 1u 0.35)" .control "tran 0.1n 1u 0 0.1n" "let q = integ(-i(v1))"
            foreach {index at} {1 0.25 2 0.26 3 0.275 4 0.3} {
                lappend lines "meas tran q$index find q when v(n)=$at"
            }
            lappend lines {echo "charge $&q1 $&q2 $&q3 $&q4"}
        }
        lappend lines .endc .end
        ::belstack::ngspice::deck [fresh passives-$name] [join $lines \n]\n
    }

    proc figures {log word} {
        if {![regexp -line "^$word (.*)\$" $log -> values]} { error "no $word line in the log" }
        foreach value $values {
            if {![::belstack::units::number $value]} { error "$word line '$values' holds a value that is not a number" }
        }
        return $values
    }
}

test passives-cards "the bottom card drops the sidewall, the sidewall card drops the bottom wall and takes php, mjsw and tphp as its pb, mj and tpb" -body {
    set text [::belstack::passives::cards sky130 sky130_fd_pr__model__parasitic__diode_pw2dn pw2dn_junction]
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\.model (\S+) d$} $line -> name]} continue
        regexp {^\+ (\w+) = (.*)$} $line -> key value
        dict set cards $name $key $value
    }
    set bottom [dict get $cards pw2dn_junction_bottom]
    set side [dict get $cards pw2dn_junction_sidewall]
    list [lsort [dict keys $cards]] [dict get $bottom cjsw] [dict get $bottom jsw] [dict get $bottom cj] \
        [dict get $side cj] [dict get $side js] [expr {[dict get $side pb] eq [dict get $side php]}] \
        [expr {[dict get $side mj] eq [dict get $side mjsw]}] [expr {[dict get $side tpb] eq [dict get $side tphp]}] \
        [dict exists $bottom rs] [dict exists $side rs]
} -result {{pw2dn_junction_bottom pw2dn_junction_sidewall} 0 0 {{sw_pw_dnw_cj*1e-12}} 0 0 1 1 1 0 0}

test passives-cards-garbled "a card without a sidewall potential or a diode subcircuit without one model is refused" -body {
    set tree [passivestest::kit passives-cards-garbled]
    passivestest::rewrite $tree models_diodes.spice "+ php = {0.2500*1.0204e+00}" "+ phq = {0.2500*1.0204e+00}"
    lassign [passivestest::refused $tree {::belstack::passives::cards sky130 sky130_fd_pr__model__parasitic__diode_pw2dn_defet x}] failed message
    list $failed $message [catch {::belstack::passives::cards sky130 sky130_fd_pr__res_xhigh_po x}]
} -result {1 {cards: the card of sky130_fd_pr__model__parasitic__diode_pw2dn_defet has no php} 1}

test passives-cards-sidewall "at 27 C a node on one pw2dn card stops at fc times php on 5 nA while the two cards let it through, and the two carry the one card's charge away from that voltage" -body {
    set logs [::belstack::ngspice::run [list [passivestest::junction_deck fall-one fall one 27] [passivestest::junction_deck fall-two fall two 27] \
        [passivestest::junction_deck ramp-one ramp one 27] [passivestest::junction_deck ramp-two ramp two 27]]]
    lassign $logs fall_one fall_two ramp_one ramp_two
    set stuck [passivestest::figures $fall_one last]
    set through [passivestest::figures $fall_two last]
    lassign [passivestest::figures $ramp_one charge] a1 a2 a3 a4
    lassign [passivestest::figures $ramp_two charge] b1 b2 b3 b4
    # 0.2674 V is fc times the card's php, 0.5 x 0.5348 V
    list [expr {abs($stuck - 0.2674) < 1e-3}] [expr {$through < 0.2}] \
        [near [expr {$b2 - $b1}] [expr {$a2 - $a1}] 1e-3] [near [expr {$b4 - $b3}] [expr {$a4 - $a3}] 1e-3] \
        [expr {($a3 - $a2) - ($b3 - $b2) > 5e-16}]
} -result {1 1 1 1 1}

test passives-cards-step "at 27 C, ngspice's nominal temperature, the one card's charge steps at fc times php by cjsw times pj times the difference of the bottom and side F1, a hand calculation, and the two cards do not step" -body {
    lassign [::belstack::ngspice::run [list [passivestest::junction_deck step-one ramp one 27] [passivestest::junction_deck step-two ramp two 27]]] one two
    lassign [passivestest::figures $one charge] a1 a2 a3 a4
    lassign [passivestest::figures $two charge] b1 b2 b3 b4
    # F1 = p (1 - (1 - fc)^(1 - m)) / (1 - m), fc = 0.5: bottom pb 0.58758, mj 0.33982; side php 0.5348, mjsw 0.23357;
    # cjsw 3.743e-16 F/um at tt over 55.4 um
    set bottom [expr {0.58758 * (1 - 0.5 ** (1 - 0.33982)) / (1 - 0.33982)}]
    set side [expr {0.5348 * (1 - 0.5 ** (1 - 0.23357)) / (1 - 0.23357)}]
    set step [expr {3.743e-16 * 55.4 * ($bottom - $side)}]
    list [near [expr {($a3 - $a2) - ($b3 - $b2)}] $step 0.01] [format %.3g $step]
} -result {1 8.14e-16}

# supply pnp
test passives-pnp-emitter "one pnp unit's emitter current at a 0.7 V drop, from its model at tt and at ss_cold, against ngspice's operating point of the kit's device" -body {
    set result {}
    foreach corner [list [passivestest::corner tt] {name ss_cold process ss vdd 1.62 temp -40 res high cap high}] {
        set model [::belstack::passives::bipolar sky130 sky130_fd_pr__pnp_05v5_W3p40L3p40 $corner]
        set predicted [::belstack::size::emitter $model [dict get $corner temp] 0.7]
        set lines [list "* pnp unit at [dict get $corner name]" [::belstack::kit::header sky130 $corner] \
            "ve e 0 0.7" "xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40" .control op {let ie = -i(ve)} {echo "emitter $&ie"} .endc .end]
        lassign [::belstack::ngspice::run [list [::belstack::ngspice::deck [fresh pnp-[dict get $corner name]] [join $lines \n]\n]]] log
        lappend result [near $predicted [lindex [passivestest::figures $log emitter] 0] 0.05]
    }
    set result
} -result {1 1}

test passives-pnp-garbled "a pnp model without its saturation current, or of a diode subcircuit, is refused" -body {
    list [catch {::belstack::size::emitter {bf 18 nf 1 xti 5 eg 1.1 tref 30} 27 0.7} message] $message \
        [catch {::belstack::passives::bipolar sky130 sky130_fd_pr__model__parasitic__diode_pw2dn [passivestest::corner tt]}]
} -result {1 {emitter: the pnp model has no is} 1}
