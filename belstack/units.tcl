namespace eval ::belstack::units {
    variable prefix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6 G 1e9}
    variable kinds {V voltage A current F capacitance s time Ohm resistance Hz frequency m length}
}

# "5.0 V" or {250 ps} to a number in SI units; the unit must be of the kind asked for
proc ::belstack::units::parse {text kind} {
    variable prefix
    variable kinds
    if {![regexp {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([fpnumkMG]?)(V|A|F|s|Ohm|Hz|m)\s*$} $text -> number scale unit]} {
        error "not a number with a unit: '$text'"
    }
    if {[dict get $kinds $unit] ne $kind} {
        error "'$text' is not a $kind"
    }
    expr {$number * [dict get $prefix $scale]}
}

# a plain decimal number, as the tool's files and ngspice write them; nan, inf and hex are not
proc ::belstack::units::number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}
