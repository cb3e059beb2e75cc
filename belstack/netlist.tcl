namespace eval ::belstack::netlist {
    # diffusion length beside each finger, as in the device tables
    variable diffusion 0.29
}

# a device of FINGERS units: the kit's current follows m and its mismatch divides by the root of mult, so both are written
proc ::belstack::netlist::mos {name drain gate source body device l wf fingers} {
    variable diffusion
    set area [format %.4g [expr {$wf * $diffusion}]]
    set perimeter [format %.4g [expr {2 * ($wf + $diffusion)}]]
    format "%s %s %s %s %s sky130_fd_pr__%s l=%s w=%s nf=1 ad=%s as=%s pd=%s ps=%s m=%d mult=%d" \
        $name $drain $gate $source $body $device $l $wf $area $area $perimeter $perimeter $fingers $fingers
}

proc ::belstack::netlist::resistor {name from to length width} {
    format "%s %s %s vss sky130_fd_pr__res_xhigh_po w=%s l=%s" $name $from $to $width $length
}

proc ::belstack::netlist::mim {name top bottom side} {
    format "%s %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" $name $top $bottom $side $side
}

# port list of the switch core
proc ::belstack::netlist::core_ports {depth} {
    set ports {hv out vss}
    for {set i 1} {$i <= $depth} {incr i} { lappend ports g$i }
    for {set i 1} {$i < $depth} {incr i} { lappend ports d$i }
    return $ports
}

# the switch core: the stack in its wells with the parts that sit beside it
proc ::belstack::netlist::core {sizing} {
    set depth [dict get $sizing depth]
    set device [dict get $sizing device]
    set l [dict get $device l]
    set wf [dict get $device wf]
    set fingers [dict get $device fingers]
    set lines [list ".subckt stack_core [join [core_ports $depth]]"]

    lappend lines "* stack"
    for {set i 1} {$i <= $depth} {incr i} {
        set drain [expr {$i == $depth ? "out" : "d$i"}]
        set source [expr {$i == 1 ? "vss" : "d[expr {$i - 1}]"}]
        lappend lines [mos xm$i $drain g$i $source $source nfet_01v8 $l $wf $fingers]
    }

    lappend lines "* gate capacitors"
    set caps [dict get $sizing gate_caps]
    for {set i 2} {$i <= $depth} {incr i} {
        set source d[expr {$i - 1}]
        lappend lines [mos xcm$i $source g$i $source $source nfet_01v8 [dict get $caps l] \
            [lindex [dict get $caps wf] $i-2] [lindex [dict get $caps fingers] $i-2]]
    }

    lappend lines "* clamps"
    set clamp [dict get $sizing clamp]
    for {set i 2} {$i <= $depth} {incr i} {
        set source d[expr {$i - 1}]
        lappend lines [mos xk$i g$i g$i $source $source nfet_01v8 [dict get $clamp l] [dict get $clamp w] 1]
    }

    lappend lines "* settling resistors"
    set settle [dict get $sizing settle]
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines [resistor xrs$i g$i d[expr {$i - 1}] [dict get $settle length] [dict get $settle width]]
    }

    lappend lines "* balance capacitors"
    for {set i 1} {$i < $depth} {incr i} {
        lappend lines [mim xcb$i d$i vss [lindex [dict get $sizing balance] $i-1]]
    }

    lappend lines "* supply diode: emitter-base junctions of vertical pnp units, collector on the substrate"
    set diode [dict get $sizing diode]
    set units [dict get $diode units]
    lappend lines [format "xds vss hv out sky130_fd_pr__%s m=%d mult=%d" [dict get $diode device] $units $units]
    lappend lines ".ends stack_core"
    return $lines
}

# the block: the core, its gate divider and turn-on capacitors, Rc and the driver; inner nodes
# g1..gN and d1..dN-1 keep their names at the block's level
proc ::belstack::netlist::text {sizing} {
    set depth [dict get $sizing depth]
    set lines {}
    lappend lines "* [dict get $sizing block]: written by belstack netlist (belstack/netlist.tcl) from the sizing; do not edit"
    lappend lines {*}[core $sizing]
    lappend lines ".subckt [dict get $sizing block] hv out vdd vss fire"
    lappend lines "xcore [join [core_ports $depth]] stack_core"

    lappend lines "* gate divider"
    set divider [dict get $sizing divider]
    for {set i $depth} {$i >= 2} {incr i -1} {
        set top [expr {$i == $depth ? "hv" : "g[expr {$i + 1}]"}]
        lappend lines [resistor xrd$i $top g$i [dict get $divider length] [dict get $divider width]]
    }
    lappend lines [resistor xrd1 g2 g1 [dict get $divider length] [dict get $divider width]]

    lappend lines "* turn-on capacitors"
    for {set i 2} {$i <= $depth} {incr i} {
        lappend lines [mim xct$i g$i g1 [lindex [dict get $sizing turn_on sides] $i-2]]
    }

    lappend lines "* charge resistor"
    set rc [dict get $sizing rc]
    lappend lines [resistor xrc hv out [dict get $rc length] [dict get $rc width]]

    lappend lines "* driver"
    set driver [dict get $sizing driver]
    set stages [dict get $driver stages]
    set input fire
    set count [llength $stages]
    set index 0
    foreach stage $stages {
        incr index
        set output [expr {$index == $count ? "g1" : "drive$index"}]
        lappend lines [mos xdn$index $output $input vss vss nfet_01v8 [dict get $driver l] [dict get $stage wn] [dict get $stage mn]]
        lappend lines [mos xdp$index $output $input vdd vdd pfet_01v8 [dict get $driver l] [dict get $stage wp] [dict get $stage mp]]
        set input $output
    }
    lappend lines ".ends [dict get $sizing block]"
    return [join $lines \n]\n
}

proc ::belstack::netlist::write {sizing folder} {
    file mkdir $folder
    set path [file join $folder [dict get $sizing block].spice]
    set f [open $path.new w]
    puts -nonewline $f [text $sizing]
    close $f
    file rename -force $path.new $path
    return $path
}
