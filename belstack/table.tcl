namespace eval ::belstack::table {
    variable axes {l wf vds vgs}
    variable columns {id_w 1e-6 gm_id 1 gds_id 1 vth 1 cgg_w 1e-15 cgs_w 1e-15 cgd_w 1e-15 cdb_w 1e-15}
    variable logarithmic {id_w}
}

# a device table as written by belstack tables: rows over l, wf, vds and vgs in that
# order, vgs fastest, every combination present
proc ::belstack::table::load {path} {
    variable axes
    variable columns
    if {[catch {open $path} f]} {
        error "table $path: cannot be read"
    }
    set lines [split [read $f] \n]
    close $f
    set table [dict create path $path]
    set header [concat $axes [dict keys $columns]]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} continue
        if {[regexp {^# (device|process|temp) (\S+)$} $line -> key value]} {
            dict set table $key $value
            continue
        }
        if {[string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {![info exists seen]} {
            if {$fields ne $header} {
                error "table $path:$number: the columns are not $header"
            }
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "table $path:$number: [llength $fields] fields where [llength $header] are due"
        }
        foreach field $fields {
            if {![::belstack::units::number $field]} {
                error "table $path:$number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    foreach key {device process temp} {
        if {![dict exists $table $key]} { error "table $path: no '# $key' line" }
    }
    if {![info exists seen] || ![llength $rows]} {
        error "table $path: no rows"
    }

    # the axes are read off the rows and the rows checked against their product
    set index 0
    foreach axis $axes {
        set values [lsort -real -unique [lmap row $rows {lindex $row $index}]]
        if {[llength $values] < 2} { error "table $path: the axis $axis has fewer than two values" }
        dict set table axes $axis $values
        incr index
    }
    set count 1
    foreach axis $axes { set count [expr {$count * [llength [dict get $table axes $axis]]}] }
    if {[llength $rows] != $count} {
        error "table $path: [llength $rows] rows where the axes give $count"
    }
    set position 0
    foreach l [dict get $table axes l] {
        foreach wf [dict get $table axes wf] {
            foreach vds [dict get $table axes vds] {
                foreach vgs [dict get $table axes vgs] {
                    set row [lindex $rows $position]
                    if {[lrange $row 0 3] != [list $l $wf $vds $vgs]} {
                        error "table $path: row [expr {$position + 1}] is out of order"
                    }
                    incr position
                }
            }
        }
    }
    set index [llength $axes]
    foreach name [dict keys $columns] {
        dict set table values $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $table
}

# bracketing index and weight of a point on one axis; a point past either end is refused
proc ::belstack::table::bracket {table axis value} {
    set values [dict get $table axes $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    set slack [expr {1e-9 * max(abs($first), abs($last), 1.0)}]
    if {[catch {expr {$value >= $first - $slack && $value <= $last + $slack}} inside] || !$inside} {
        error "table [dict get $table path]: $axis = $value is outside the axis, $first to $last"
    }
    set count [llength $values]
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value <= [lindex $values $i+1]} break
    }
    set low [lindex $values $i]
    set high [lindex $values $i+1]
    set weight [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]
    list $i $weight
}

# QUANTITY at POINT (a dict of l and wf in um, vds and vgs in V), in SI units per um of width;
# ioff is id_w at vgs = 0 and takes no vgs
proc ::belstack::table::lookup {table quantity point} {
    variable axes
    variable columns
    variable logarithmic
    if {$quantity eq "ioff"} {
        if {[dict exists $point vgs]} { error "table lookup: ioff takes no vgs" }
        dict set point vgs 0
        set quantity id_w
    }
    if {![dict exists $columns $quantity]} {
        error "table lookup: no quantity $quantity (known: [dict keys $columns] ioff)"
    }
    foreach key [dict keys $point] {
        if {$key ni $axes} { error "table lookup: no axis $key" }
    }
    set sizes {}
    set brackets {}
    foreach axis $axes {
        if {![dict exists $point $axis]} { error "table lookup: no value for $axis" }
        lappend brackets [bracket $table $axis [dict get $point $axis]]
        lappend sizes [llength [dict get $table axes $axis]]
    }
    set values [dict get $table values $quantity]

    # the 16 neighbours, each with its weight
    set corners {}
    for {set mask 0} {$mask < 16} {incr mask} {
        set offset 0
        set weight 1.0
        foreach bracket $brackets size $sizes bit {3 2 1 0} {
            lassign $bracket i t
            set up [expr {($mask >> $bit) & 1}]
            set offset [expr {$offset * $size + $i + $up}]
            set weight [expr {$weight * ($up ? $t : 1.0 - $t)}]
        }
        lappend corners [lindex $values $offset] $weight
    }
    set positive 1
    foreach {value weight} $corners {
        if {$value <= 0} { set positive 0 }
    }
    set sum 0.0
    if {$quantity in $logarithmic && $positive} {
        foreach {value weight} $corners { set sum [expr {$sum + $weight * log($value)}] }
        set sum [expr {exp($sum)}]
    } else {
        foreach {value weight} $corners { set sum [expr {$sum + $weight * $value}] }
    }
    expr {$sum * [dict get $columns $quantity]}
}
