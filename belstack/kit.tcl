namespace eval ::belstack::kit {
    variable folders {sky130 sky130A}
}

proc ::belstack::kit::folder {kit} {
    variable folders
    global env
    if {![dict exists $folders $kit]} {
        error "$kit is not a kit that belstack sizes for (known: [join [dict keys $folders] {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so $kit cannot be found"
    }
    set folder [file join $env(PDK_ROOT) [dict get $folders $kit]]
    if {![file readable [file join $folder libs.tech combined sky130.lib.spice]]} {
        error "$kit is not installed under $env(PDK_ROOT)"
    }
    return $folder
}

proc ::belstack::kit::library {kit} {
    file join [folder $kit] libs.tech combined sky130.lib.spice
}

# the kit's device names in a netlist
proc ::belstack::kit::cell {kit device} {
    return sky130_fd_pr__$device
}

# length and width range in um of a device's model bins, read from the kit's model file;
# a finger outside it has no model in ngspice
proc ::belstack::kit::bins {kit device} {
    binrange [file join [folder $kit] libs.tech combined continuous models_fet.spice] [cell $kit $device]
}

proc ::belstack::kit::binrange {path name} {
    if {[catch {open $path} f]} {
        error "cannot read $path"
    }
    set text [read $f]
    close $f
    if {![regexp -indices -line "^\\.subckt\\s+$name\\s" $text start]} {
        error "$path has no subcircuit $name"
    }
    set body [string range $text [lindex $start 0] end]
    set body [string range $body 0 [string first "\n.ends" $body]]
    set ranges {}
    foreach key {lmin lmax wmin wmax} {
        set numbers {}
        foreach {match value} [regexp -all -inline -- "\\m$key\\s*=\\s*(\[^\\s\]+)" $body] {
            if {![::belstack::units::number $value]} {
                error "$path: $key = $value in the bins of $name is not a number"
            }
            lappend numbers [expr {$value * 1e6}]
        }
        if {![llength $numbers]} {
            error "$path: no $key in the bins of $name"
        }
        set pick [expr {[string match *min $key] ? "min" : "max"}]
        dict set ranges $key [expr "$pick\([join $numbers ,]\)"]
    }
    return $ranges
}

# the corners of a specification's limits file, as dicts with name process vdd temp res cap
proc ::belstack::kit::corners {document} {
    set corners {}
    foreach corner [::belstack::toml::tables $document corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![::belstack::units::number [dict get $corner $key]]} {
                error "corner [dict get $corner name] has $key [dict get $corner $key], not a number"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} { dict set corner $key typical }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "corner [dict get $corner name] has process [dict get $corner process], not one of tt ss ff sf fs"
        }
        lappend corners $corner
    }
    return $corners
}

# model includes, temperature and parameters of one corner, as signoff's runs have them;
# MISMATCH 1 lets the kit draw each device's mismatch, from SEED
proc ::belstack::kit::header {kit corner {parameters {}} {mismatch 0} {seed 1}} {
    set folder [file join [folder $kit] libs.tech combined]
    set process [dict get $corner process]
    foreach key {res cap} {
        set value typical
        if {[dict exists $corner $key]} { set value [dict get $corner $key] }
        if {$value ni {typical high low}} {
            error "corner [dict get $corner name] has $key $value, not one of typical high low"
        }
        set $key $value
    }
    set suffix [dict create typical nom high high low low]
    set text "* corner [dict get $corner name]: $process, [dict get $corner vdd] V, [dict get $corner temp] C, res $res, cap $cap\n"
    append text ".param MC_MM_SWITCH=$mismatch\n.param MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach name [list parameters_fet_$process parameters_res_[dict get $suffix $res] parameters_cap_[dict get $suffix $cap] \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $folder continuous $name.spice]\n"
    }
    foreach name [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice] {
        append text ".include [file join $folder $name]\n"
    }
    append text ".option seed=$seed\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    return $text
}

# Magic's technology file of a kit
proc ::belstack::kit::techfile {kit} {
    set folder [folder $kit]
    file join $folder libs.tech magic [file tail $folder].tech
}
