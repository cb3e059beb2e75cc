namespace eval ::belstack::gate {
    # gate capacitor, top gate's reach, drive search step
    variable length 2.0
    variable reach 0.75
    variable drive_step 0.01
    # an upper device conducts through the fall as if at this share of the way from its kick to its
    # peak, a share fitted to the fire bench on networks with gate capacitors
    variable rise 0.35
    # clamp bleed step in volts
    variable volt_step 0.01
}

# corner values of the relations
proc ::belstack::gate::values {table vdd l wf w share} {
    variable length
    set stacked [list l $l wf $wf vds $share]
    set capacitor [list l $length wf $wf vds 0.05 vgs $vdd]
    dict create vdd $vdd \
        cg [expr {[::belstack::table::lookup $table cgg_w [concat $stacked vgs [expr {$vdd / 2}]]] * $w}] \
        cgd [expr {[::belstack::table::lookup $table cgd_w [concat $stacked vgs 0]] * $w}] \
        channel [::belstack::table::lookup $table cgg_w $capacitor] \
        vth [::belstack::table::lookup $table vth $capacitor]
}

# kick and peak Vgs of upper device I under a G1 edge, by charge on its gate: the turn-on capacitor
# C holds the tap against G1, and the gate capacitor CM holds channel charge only above its threshold
proc ::belstack::gate::charge {values c cm i depth hv} {
    dict with values {}
    set share [expr {$hv / $depth}]
    set tap [expr {($i - 1) * $share}]
    set kick [expr {($c * $vdd + $cm * $vth) / ($c + $cg + $cm)}]
    if {$kick < $vth} { set kick [expr {$c * $vdd / ($c + $cg)}] }
    set peak [expr {($c * ($vdd + $tap) - $cgd * $share + $cm * $vth) / ($c + $cg + $cm)}]
    list $kick $peak
}

# Vgs of upper device I through the fall
proc ::belstack::gate::drive {values c cm i depth hv} {
    variable rise
    lassign [charge $values $c $cm $i $depth $hv] kick peak
    expr {$kick + $rise * ($peak - $kick)}
}

# turn-on capacitor for a drive
proc ::belstack::gate::turn_on {values drive cm i depth hv} {
    set low 1e-18
    set high 1e-9
    if {[drive $values $high $cm $i $depth $hv] < $drive} {
        error "gate: no turn-on capacitor gives M$i a drive of $drive V"
    }
    while {$high / $low > 1.0 + 1e-9} {
        set middle [expr {sqrt($low * $high)}]
        if {[drive $values $middle $cm $i $depth $hv] < $drive} { set low $middle } else { set high $middle }
    }
    return $high
}

# turn-on and gate capacitors {C CM} of M2..MN, and the peak: every upper device gets the same drive,
# so that the stack collapses evenly, and each lower gate the least gate capacitor that holds it to the top one's peak
proc ::belstack::gate::design {values drive depth hv floor} {
    variable reach
    dict with values {}
    if {$drive <= $vth || $drive >= $vdd} {
        error "gate: a drive of $drive V must lie between the gate capacitor's threshold $vth V and vdd $vdd V"
    }
    set top [expr {max($floor, $reach / (1.0 - $reach) * $cg * $vdd / ($vdd - $vth))}]
    set c [turn_on $values $drive $top $depth $depth $hv]
    lassign [charge $values $c $top $depth $depth $hv] - peak
    set network {}
    for {set i 2} {$i < $depth} {incr i} {
        set low $floor
        set high $top
        if {[lindex [charge $values [turn_on $values $drive $low $i $depth $hv] $low $i $depth $hv] 1] <= $peak} {
            set high $low
        }
        # the peak falls as the gate capacitor grows at a fixed drive, so the least one is found by halving
        while {$high - $low > 1e-18} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex [charge $values [turn_on $values $drive $middle $i $depth $hv] $middle $i $depth $hv] 1] > $peak} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend network [list [turn_on $values $drive $high $i $depth $hv] $high]
    }
    lappend network [list $c $top]
    list $network $peak
}

# clamp bleed time from PEAK to LEVEL
proc ::belstack::gate::bleed {table l w total peak level} {
    variable volt_step
    set time 0.0
    for {set v $peak} {$v > $level} {set v [expr {$v - $volt_step}]} {
        set vgs [expr {min(2.0, max(0.05, $v))}]
        set current [expr {[::belstack::table::lookup $table id_w [list l $l wf $w vds $vgs vgs $vgs]] * $w}]
        set time [expr {$time + $total * $volt_step / $current}]
    }
    return $time
}
