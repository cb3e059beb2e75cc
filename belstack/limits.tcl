namespace eval ::belstack::limits {}

# the limits file, read here only
proc ::belstack::limits::document {path} {
    ::belstack::toml::read $path
}

# its rows, each with a name
proc ::belstack::limits::rows {path} {
    set rows {}
    foreach row [::belstack::toml::tables [document $path] spec] {
        if {![dict exists $row name]} { error "limits $path: a row has no name" }
        lappend rows $row
    }
    return $rows
}

# row value in SI units
proc ::belstack::size::si {name value unit} {
    if {![::belstack::units::number $value]} { error "size: the row $name has '$value', not a number" }
    if {$unit eq ""} { return [expr {double($value)}] }
    if {![regexp {^([fpnumkMG]?)(V|A|s)$} $unit -> prefix base]} {
        error "size: the row $name has the unit '$unit', which is not a voltage, current or time"
    }
    expr {$value * [dict get $::belstack::units::prefix $prefix]}
}

# limits file rows
proc ::belstack::size::rows {spec} {
    set rows {}
    foreach row [::belstack::limits::rows [dict get $spec limits]] {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set limit [dict create corners {}]
        foreach bound {min max} {
            if {[dict exists $row $bound]} { dict set limit $bound [si $name [dict get $row $bound] $unit] }
        }
        if {[dict exists $row corners]} {
            set known [lmap corner [dict get $spec corners] {dict get $corner name}]
            foreach corner [dict get $row corners] {
                if {$corner ni $known} { error "size: the row $name names the corner $corner, which the spec lacks" }
            }
            dict set limit corners [dict get $row corners]
        }
        dict set rows $name $limit
    }
    return $rows
}

proc ::belstack::size::row {rows name bound} {
    if {![dict exists $rows $name $bound]} {
        error "size: the limits file has no $bound for the row $name"
    }
    dict get $rows $name $bound
}

# budgets from rows and margins
proc ::belstack::size::budgets {spec rows} {
    variable margins
    variable armed_margin
    variable armed_share
    set hv [dict get $spec hv]
    # the armed budget sits 15 mV over its row, or 0.3 of the row's distance below hv where that is less,
    # because below 5 V the 10 mV re-arm band and a fixed margin would leave a 1 percent row no room
    set level [row $rows armed_level min]
    set armed [expr {$level + min($armed_margin, $armed_share * ($hv - $level))}]
    dict create \
        stress [expr {[row $rows stress_off max] - [dict get $margins stress]}] \
        fall [expr {[row $rows fall_time max] * [dict get $margins fall]}] \
        held [expr {($hv - [row $rows hold_level min]) * [dict get $margins held]}] \
        leakage [expr {[row $rows leakage max] * [dict get $margins leakage]}] \
        spread [expr {[row $rows vds_spread max] - [dict get $margins spread]}] \
        discharge [expr {[row $rows discharge_level max] * [dict get $margins discharge]}] \
        armed $armed \
        droop $::belstack::size::droop
}

# corners of a budget
proc ::belstack::size::scope {spec rows budget} {
    variable sources
    set all [lmap corner [dict get $spec corners] {dict get $corner name}]
    if {![dict exists $sources $budget]} { return $all }
    set named [dict get $rows [dict get $sources $budget] corners]
    expr {[llength $named] ? $named : $all}
}
