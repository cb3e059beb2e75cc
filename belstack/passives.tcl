namespace eval ::belstack::passives {
    variable functions {max min sqrt abs log exp tanh pwr agauss gauss}
    variable scales {meg 1e6 mil 25.4e-6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    variable suffixes {typical nom high high low low}
}

namespace eval ::belstack::passives::tcl::mathfunc {}

# as ngspice evaluates .param lines, pwr(-2,3) is 8
proc ::belstack::passives::tcl::mathfunc::pwr {base exponent} {
    expr {abs($base) ** $exponent}
}

# a monte carlo draw is taken at its mean; the kit multiplies every draw by a switch that is 0 at the corners
proc ::belstack::passives::tcl::mathfunc::agauss {mean deviation sigmas} { expr {double($mean)} }
proc ::belstack::passives::tcl::mathfunc::gauss {mean deviation sigmas} { expr {double($mean)} }

# expression evaluator
proc ::belstack::passives::tokens {expression} {
    variable functions
    variable scales
    set tokens {}
    set at 0
    set length [string length $expression]
    while {$at < $length} {
        set character [string index $expression $at]
        if {[string is space $character]} {
            incr at
        } elseif {[regexp -start $at -indices {\A(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?} $expression range]} {
            set digits [string range $expression {*}$range]
            regexp -start [expr {[lindex $range 1] + 1}] -indices {\A[A-Za-z]*} $expression range
            set suffix [string tolower [string range $expression {*}$range]]
            set at [expr {[lindex $range 1] + 1}]
            set scale 1
            if {$suffix ne ""} {
                set scale ""
                foreach {prefix factor} $scales {
                    if {[string match $prefix* $suffix]} {
                        set scale $factor
                        break
                    }
                }
                if {$scale eq ""} { error "$digits$suffix is not a number" }
            }
            lappend tokens number [expr {[scan $digits %g] * $scale}]
        } elseif {[regexp -start $at -indices {\A[A-Za-z_][A-Za-z0-9_]*} $expression range]} {
            set name [string tolower [string range $expression {*}$range]]
            set at [expr {[lindex $range 1] + 1}]
            if {![regexp -start $at -indices {\A\s*\(} $expression range]} {
                lappend tokens name $name
            } elseif {$name in $functions} {
                lappend tokens function $name
                set at [expr {[lindex $range 1] + 1}]
            } else {
                error "$name is not a known function"
            }
        } elseif {[string range $expression $at $at+1] eq "**"} {
            lappend tokens operator **
            incr at 2
        } elseif {$character in {+ - * / ( ) ,}} {
            lappend tokens operator $character
            incr at
        } else {
            error "cannot read '[string range $expression $at end]'"
        }
    }
    if {![llength $tokens]} { error "the expression is empty" }
    return $tokens
}

proc ::belstack::passives::names {expression} {
    set names {}
    foreach {kind token} [tokens $expression] {
        if {$kind eq "name" && $token ni $names} { lappend names $token }
    }
    return $names
}

# a spice expression in names, + - * / ** and the usual functions, to a number; an unknown name is an error
proc ::belstack::passives::evaluate {expression values} {
    set tokens [tokens $expression]
    set at 0
    if {[catch {
        set text [sum $tokens at $values]
        if {$at < [llength $tokens]} { syntax "'[lindex $tokens $at+1]' is out of place" }
    } message options]} {
        if {[dict get $options -errorcode] eq "BELSTACK SYNTAX"} {
            error "cannot read {$expression}: $message"
        }
        return -options $options $message
    }
    if {[catch {expr $text} result]} {
        error "cannot evaluate {$expression}: [lindex [split $result \n] 0]"
    }
    if {![string is double -strict $result] || $result - $result != 0} {
        error "{$expression} is not a finite number"
    }
    return [expr {double($result)}]
}

proc ::belstack::passives::syntax {message} {
    return -code error -level 2 -errorcode {BELSTACK SYNTAX} $message
}

# the parser writes tcl with every operation in parentheses, so tcl's precedence never decides
proc ::belstack::passives::sum {tokens atName values} {
    upvar 1 $atName at
    set text [product $tokens at $values]
    while {[lindex $tokens $at] eq "operator" && [lindex $tokens $at+1] in {+ -}} {
        set operator [lindex $tokens $at+1]
        incr at 2
        set text "($text $operator [product $tokens at $values])"
    }
    return $text
}

proc ::belstack::passives::product {tokens atName values} {
    upvar 1 $atName at
    set text [signed $tokens at $values]
    while {[lindex $tokens $at] eq "operator" && [lindex $tokens $at+1] in {* /}} {
        set operator [lindex $tokens $at+1]
        incr at 2
        set text "($text $operator [signed $tokens at $values])"
    }
    return $text
}

# ngspice reads -2**2 as -4 but 2*-3**2 as 18, so a sign on the base of a power is refused
proc ::belstack::passives::signed {tokens atName values} {
    upvar 1 $atName at
    if {[lindex $tokens $at] eq "operator" && [lindex $tokens $at+1] in {+ -}} {
        set sign [lindex $tokens $at+1]
        incr at 2
        lassign [power $tokens at $values] text powers
        if {$powers} { syntax "a sign before a power is ambiguous" }
        return "($sign $text)"
    }
    lindex [power $tokens at $values] 0
}

# ngspice reads 2**3**2 as 64
proc ::belstack::passives::power {tokens atName values} {
    upvar 1 $atName at
    set text [primary $tokens at $values]
    set powers 0
    while {[lindex $tokens $at] eq "operator" && [lindex $tokens $at+1] eq "**"} {
        incr at 2
        set sign ""
        if {[lindex $tokens $at] eq "operator" && [lindex $tokens $at+1] in {+ -}} {
            set sign [lindex $tokens $at+1]
            incr at 2
        }
        set text "($text ** ($sign [primary $tokens at $values]))"
        incr powers
    }
    list $text $powers
}

proc ::belstack::passives::primary {tokens atName values} {
    upvar 1 $atName at
    if {$at >= [llength $tokens]} { syntax "it ends early" }
    set kind [lindex $tokens $at]
    set token [lindex $tokens $at+1]
    incr at 2
    switch -- $kind {
        number { return "($token)" }
        name {
            if {![dict exists $values $token]} { error "$token is not defined" }
            return "([dict get $values $token])"
        }
        function {
            set arguments [list [sum $tokens at $values]]
            while {[lindex $tokens $at+1] eq ","} {
                incr at 2
                lappend arguments [sum $tokens at $values]
            }
            if {[lindex $tokens $at+1] ne ")"} { syntax "$token has no closing parenthesis" }
            incr at 2
            return "$token\([join $arguments ,])"
        }
    }
    if {$token ne "("} { syntax "'$token' is out of place" }
    set text [sum $tokens at $values]
    if {[lindex $tokens $at+1] ne ")"} { syntax "a parenthesis is not closed" }
    incr at 2
    return $text
}

# spice statements, continuations joined, each with the lines it came from
proc ::belstack::passives::lines {path} {
    if {[catch {open $path} f]} {
        error "cannot read $path"
    }
    set text [read $f]
    close $f
    set statements {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set cut [string first ";" $line]
        if {$cut >= 0} { set line [string trimright [string range $line 0 $cut-1]] }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path line $number: a continuation with no line before it"
            }
            lset statements end 0 "[lindex $statements end 0] [string range $line 1 end]"
            lset statements end 2 $number
        } else {
            lappend statements [list $line $number $number]
        }
    }
    lmap statement $statements {
        lassign $statement line first last
        list $line [expr {$first == $last ? "$path line $first" : "$path lines $first-$last"}]
    }
}

# name and value as written, in order; a value is {braced}, 'quoted' or one word
proc ::belstack::passives::assignments {text where} {
    set pairs {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $rest -> name rest]} {
            error "$where: cannot read '$rest' as name = value"
        }
        set name [string tolower $name]
        set open [string index $rest 0]
        if {$open in {\{ '}} {
            set close [string first [expr {$open eq "'" ? "'" : "\}"}] $rest 1]
            if {$close < 0} {
                error "$where: the value of $name has no closing $open"
            }
            set value [string range $rest 0 $close]
            set rest [string range $rest $close+1 end]
            if {[string trim [string range $value 1 end-1]] eq ""} {
                error "$where: $name has an empty value"
            }
        } elseif {![regexp {^([^\s=]+)(.*)$} $rest -> value rest]} {
            error "$where: $name has no value"
        }
        set rest [string trimleft $rest]
        # the kit adds its monte carlo term outside the braces; the switch in it is 0 at the corners
        if {[regexp {^\+\s*(\S+)(.*)$} $rest -> term after] && [regexp -nocase {mc_pr_switch|mc_mm_switch} $term]} {
            set rest [string trimleft $after]
        }
        if {$rest ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=} $rest]} {
            error "$where: cannot read '$rest' after $name"
        }
        lappend pairs $name $value
    }
    return $pairs
}

proc ::belstack::passives::bare {value} {
    if {[string index $value 0] in {\{ '}} {
        return [string range $value 1 end-1]
    }
    return $value
}

# the .param lines of a file outside its subcircuits, as name -> {expression where}
proc ::belstack::passives::definitions {path} {
    set definitions {}
    set depth 0
    foreach entry [lines $path] {
        lassign $entry line where
        set keyword [string tolower [lindex [split $line] 0]]
        switch -- $keyword {
            .subckt { incr depth }
            .ends { incr depth -1 }
            .param {
                if {$depth} continue
                foreach {name value} [assignments [string range $line 6 end] $where] {
                    dict set definitions $name [list [bare $value] $where]
                }
            }
        }
    }
    return $definitions
}

proc ::belstack::passives::resolve {definitions values} {
    set values [dict remove $values {*}[dict keys $definitions]]
    foreach name [dict keys $definitions] {
        settle $name $definitions values {}
    }
    return $values
}

proc ::belstack::passives::settle {name definitions valuesName pending} {
    upvar 1 $valuesName values
    if {[dict exists $values $name]} return
    lassign [dict get $definitions $name] expression where
    if {$name in $pending} {
        error "$where: $name depends on itself"
    }
    if {[catch {names $expression} used]} {
        error "$where: $name = {$expression}: $used"
    }
    foreach other $used {
        if {[dict exists $definitions $other]} {
            settle $other $definitions values [linsert $pending end $name]
        }
    }
    if {[catch {evaluate $expression $values} value]} {
        error "$where: $name = {$expression}: $value"
    }
    dict set values $name $value
}

# corner parameters
proc ::belstack::passives::combined {kit} {
    file join [::belstack::kit::folder $kit] libs.tech combined
}

# the switches that a process section of the library sets before its includes
proc ::belstack::passives::switches {path section} {
    set definitions {}
    set inside 0
    foreach entry [lines $path] {
        lassign $entry line where
        set words [split [regsub -all {\s+} $line " "]]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section}]
            continue
        }
        if {$keyword eq ".endl"} {
            return $definitions
        }
        if {$keyword eq ".param"} {
            foreach {name value} [assignments [string range $line 6 end] $where] {
                dict set definitions $name [list [bare $value] $where]
            }
        }
    }
    error "$path has no section $section"
}

proc ::belstack::passives::params {kit corner} {
    variable suffixes
    foreach key {name process res cap} {
        if {![dict exists $corner $key]} { error "a corner has no $key" }
    }
    foreach key {res cap} {
        if {![dict exists $suffixes [dict get $corner $key]]} {
            error "corner [dict get $corner name] has $key [dict get $corner $key], not one of typical high low"
        }
    }
    set folder [combined $kit]
    set process [dict get $corner process]
    set definitions [switches [file join $folder sky130.lib.spice] $process]
    foreach name [list \
            parameters_fet_$process \
            parameters_res_[dict get $suffixes [dict get $corner res]] \
            parameters_cap_[dict get $suffixes [dict get $corner cap]] \
            models_global] {
        set definitions [dict merge $definitions [definitions [file join $folder continuous $name.spice]]]
    }
    resolve $definitions {}
}

# subcircuits of the model files
proc ::belstack::passives::subcircuit {path name} {
    set found 0
    set header {}
    set definitions {}
    set models {}
    set elements {}
    foreach entry [lines $path] {
        lassign $entry line where
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$found} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
                set found 1
                if {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*\s*=} $line start]} {
                    set header [assignments [string range $line [lindex $start 0] end] $where]
                }
            }
            continue
        }
        switch -- $keyword {
            .ends {
                return [dict create path $path name $name header $header params $definitions models $models elements $elements]
            }
            .param {
                foreach {key value} [assignments [string range $line 6 end] $where] {
                    dict set definitions $key [list [bare $value] $where]
                }
            }
            .model {
                if {![regexp {^\S+\s+(\S+)\s+([A-Za-z]+)(.*)$} $line -> model type text]} {
                    error "$where: cannot read the .model line in $name"
                }
                dict set models [string tolower $model] \
                    [dict create type [string tolower $type] pairs [assignments $text $where] where $where]
            }
            default {
                if {[string index $keyword 0] ne "."} { lappend elements [list $line $where] }
            }
        }
    }
    if {$found} {
        error "$path: subcircuit $name has no .ends"
    }
    error "$path has no subcircuit $name"
}

# a subcircuit of a model file with its parameters and models evaluated at a corner
proc ::belstack::passives::device {kit corner file name settings} {
    set cell [subcircuit [file join [combined $kit] continuous $file] $name]
    set definitions {}
    foreach {key value} [dict get $cell header] {
        dict set definitions $key [list [bare $value] "[dict get $cell path]: .subckt $name"]
    }
    set values [params $kit $corner]
    dict for {key value} $settings {
        if {![dict exists $definitions $key]} {
            error "[dict get $cell path]: subcircuit $name has no parameter $key"
        }
        if {![::belstack::units::number $value]} {
            error "$name: $key = $value is not a number"
        }
        dict unset definitions $key
        dict set values $key [expr {double($value)}]
    }
    set values [resolve [dict merge $definitions [dict get $cell params]] $values]
    set models {}
    dict for {model card} [dict get $cell models] {
        set evaluated {}
        foreach {key value} [dict get $card pairs] {
            if {[catch {evaluate [bare $value] $values} result]} {
                error "[dict get $card where]: $key = $value in model $model of $name: $result"
            }
            dict set evaluated $key $result
        }
        dict set models $model $evaluated
    }
    dict set cell values $values
    dict set cell models $models
    return $cell
}

proc ::belstack::passives::needed {cell key} {
    if {![dict exists $cell values $key]} {
        error "[dict get $cell path]: subcircuit [dict get $cell name] has no parameter $key"
    }
    dict get $cell values $key
}

proc ::belstack::passives::coefficients {cell model} {
    if {![dict exists $cell models $model]} {
        error "[dict get $cell path]: subcircuit [dict get $cell name] has no model $model"
    }
    set card [dict get $cell models $model]
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $card $key]} {
            error "[dict get $cell path]: model $model of [dict get $cell name] has no $key"
        }
    }
    return $card
}

proc ::belstack::passives::factor {card temp} {
    if {![::belstack::units::number $temp]} {
        error "temperature $temp is not a number"
    }
    set delta [expr {$temp - [dict get $card tnom]}]
    expr {1 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta ** 2}
}

# xhigh poly resistor
proc ::belstack::passives::xhigh {kit corner w l} {
    foreach {key value} [list w $w l $l] {
        if {![::belstack::units::number $value] || $value <= 0} {
            error "resistor: $key = $value is not a size in um"
        }
    }
    device $kit $corner models_resistors.spice [::belstack::kit::cell $kit res_xhigh_po] [dict create w $w l $l]
}

proc ::belstack::passives::resistor_parts {kit corner w l} {
    set cell [xhigh $kit $corner $w $l]
    dict create body [needed $cell rbody] head [needed $cell rhead]
}

proc ::belstack::passives::resistor {kit corner w l} {
    set parts [resistor_parts $kit $corner $w $l]
    expr {[dict get $parts body] + 2 * [dict get $parts head]}
}

# the body's value is an expression in node voltages, which ngspice turns into a behavioural
# source that ignores the model's tc1 and tc2; only the two heads follow temperature in simulation
proc ::belstack::passives::simulated {kit corner w l temp} {
    set cell [xhigh $kit $corner $w $l]
    set head [factor [coefficients $cell reshead] $temp]
    expr {[needed $cell rbody] + 2 * [needed $cell rhead] * $head}
}

proc ::belstack::passives::actual {kit corner w l temp} {
    set cell [xhigh $kit $corner $w $l]
    set body [factor [coefficients $cell resbody] $temp]
    set head [factor [coefficients $cell reshead] $temp]
    expr {[needed $cell rbody] * $body + 2 * [needed $cell rhead] * $head}
}

proc ::belstack::passives::ratio {kit corner w l temp} {
    expr {[actual $kit $corner $w $l $temp] / [simulated $kit $corner $w $l $temp]}
}

# mim capacitor, from the c= of its one capacitor
proc ::belstack::passives::mim {kit corner w l} {
    foreach {key value} [list w $w l $l] {
        if {![::belstack::units::number $value] || $value <= 0} {
            error "mim: $key = $value is not a size in um"
        }
    }
    set name [::belstack::kit::cell $kit cap_mim_m3_1]
    set cell [device $kit $corner models_capacitors.spice $name [dict create w $w l $l]]
    set capacitors [lsearch -all -inline -regexp -index 0 [dict get $cell elements] {^[cC]}]
    if {[llength $capacitors] != 1} {
        error "[dict get $cell path]: subcircuit $name has [llength $capacitors] capacitors, not one"
    }
    lassign [lindex $capacitors 0] line where
    if {![regexp {^\S+\s+\S+\s+\S+\s+(.*)$} $line -> text]} {
        error "$where: cannot read the capacitor of $name"
    }
    set pairs [assignments $text $where]
    if {![dict exists $pairs c]} {
        error "$where: the capacitor of $name has no c"
    }
    if {[catch {evaluate [bare [dict get $pairs c]] [dict get $cell values]} capacitance]} {
        error "$where: c = [dict get $pairs c] of $name: $capacitance"
    }
    return $capacitance
}

# junction diodes
proc ::belstack::passives::junctionmodel {cell} {
    set models [dict get $cell models]
    if {[dict size $models] != 1} {
        error "[dict get $cell path]: subcircuit [dict get $cell name] has [dict size $models] models, not one"
    }
    return [lindex [dict keys $models] 0]
}

proc ::belstack::passives::diode {kit subckt corner} {
    set cell [device $kit $corner models_diodes.spice $subckt {}]
    dict get $cell models [junctionmodel $cell]
}

# a bipolar device's model, evaluated at a corner
proc ::belstack::passives::bipolar {kit subckt corner} {
    set cell [device $kit $corner models_bjt.spice $subckt {}]
    dict get $cell models [junctionmodel $cell]
}

proc ::belstack::passives::junction {params area perim v} {
    foreach key {cj mj pb cjsw mjsw php} {
        if {![dict exists $params $key]} { error "junction: the diode has no $key" }
    }
    foreach {key value} [list area $area perim $perim v $v] {
        if {![::belstack::units::number $value] || $value < 0} {
            error "junction: $key = $value is not a number at or above 0"
        }
    }
    set bottom [expr {[dict get $params cj] * $area / (1 + $v / [dict get $params pb]) ** [dict get $params mj]}]
    set side [expr {[dict get $params cjsw] * $perim / (1 + $v / [dict get $params php]) ** [dict get $params mjsw]}]
    expr {$bottom + $side}
}

# a diode card for the benches, as the kit writes it
proc ::belstack::passives::card {kit subckt name} {
    set cell [subcircuit [file join [combined $kit] continuous models_diodes.spice] $subckt]
    set model [junctionmodel $cell]
    set card [dict get $cell models $model]
    if {[dict get $card type] ne "d"} {
        error "[dict get $card where]: model $model of $subckt is not a diode"
    }
    set locals [concat [dict keys [dict get $cell header]] [dict keys [dict get $cell params]]]
    set lines [list ".model $name d"]
    foreach {key value} [dict get $card pairs] {
        # rs is left out because the kit writes it as 900*1e-12 for areas in um2, so a junction of 100 um2 has a series
        # conductance near 1e11 S; that swamps the rounding of every other conductance at the node and a floating node is lost in dc
        if {$key eq "rs"} continue
        foreach used [names [bare $value]] {
            if {$used in $locals} {
                error "[dict get $card where]: $key = $value in model $model uses $used, which only $subckt defines"
            }
        }
        lappend lines "+ $key = $value"
    }
    join $lines \n
}

# the junction as two cards, its bottom wall and its sidewall, because above fcs times php ngspice's
# diode takes the sidewall charge from the bottom wall's pb and mj (deplchargeSW uses DIOtF1), so the
# charge of one card steps at that voltage and a node crossing it on nanoamperes stops the time step;
# the sidewall card carries php, mjsw and tphp also as its pb, mj and tpb, and each card zeroes the other wall
proc ::belstack::passives::cards {kit subckt name} {
    set lines [split [card $kit $subckt $name] \n]
    set pairs {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\+ (\w+) = (.*)$} $line -> key value]} { error "cards: garbled line '$line' in the card of $subckt" }
        dict set pairs $key $value
    }
    foreach key {cj js pb mj tpb cjsw jsw php mjsw tphp} {
        if {![dict exists $pairs $key]} { error "cards: the card of $subckt has no $key" }
    }
    set bottom [dict merge $pairs {cjsw 0 jsw 0}]
    set sidewall [dict merge $pairs [list cj 0 js 0 pb [dict get $pairs php] mj [dict get $pairs mjsw] tpb [dict get $pairs tphp]]]
    set text {}
    foreach {suffix values} [list bottom $bottom sidewall $sidewall] {
        lappend text ".model ${name}_$suffix d"
        dict for {key value} $values { lappend text "+ $key = $value" }
    }
    join $text \n
}
