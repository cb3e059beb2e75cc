namespace eval ::belstack::tables {
    variable devices {nfet_01v8 pfet_01v8}
    variable grid {
        l {0.15 0.18 0.25 0.35 0.5 1 2 4}
        wf {0.42 1 2 3 5 7}
        vds {0.05 0.2 0.5 0.9 1.25 1.6 2}
        vgs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2}
    }
    # one radian a microsecond, so that a capacitance is the imaginary current over 1e6
    variable hertz 159154.943091895
    # the diffusion length of the kit's device generator beside a contacted finger, in um
    variable diffusion 0.29
    # drain currents under this, in A, are within the runs' numerical noise (about 2e-18 A
    # with abstol 1e-20) and are written as this bound
    variable floor 1e-17
}

proc ::belstack::tables::name {device corner} {
    return ${device}_[dict get $corner process]_[dict get $corner temp]
}

# instances of one finger: for each length and finger width, three copies whose gate,
# drain or source carries the AC source, every terminal fed through its own 0 V source
proc ::belstack::tables::deck {kit device corner} {
    variable grid
    variable hertz
    variable diffusion
    set sign [expr {[string match p* $device] ? "-" : ""}]
    set cell [::belstack::kit::cell $kit $device]
    set bins [::belstack::kit::bins $kit $device]
    set text "* $device tables at process [dict get $corner process], [dict get $corner temp] C\n"
    append text ".lib \"[::belstack::kit::library $kit]\" [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".option gmin=1e-21 abstol=1e-20\n"
    append text "vgs g 0 0\nvds d 0 0\n"
    set saves {}
    set prints {}
    set group 0
    foreach l [dict get $grid l] {
        foreach wf [dict get $grid wf] {
            if {$l < [dict get $bins lmin] || $l > [dict get $bins lmax] ||
                $wf < [dict get $bins wmin] || $wf > [dict get $bins wmax]} {
                error "tables: $device with l $l um and finger $wf um lies outside the kit's bins"
            }
            incr group
            set area [expr {$wf * $diffusion}]
            set perimeter [expr {2 * ($wf + $diffusion)}]
            foreach copy {g d s} {
                foreach terminal {g d s b} {
                    set node [dict get {g g d d s 0 b 0} $terminal]
                    set ac [expr {$terminal eq $copy ? " ac 1" : ""}]
                    append text "v$group$copy$terminal n$group$copy$terminal $node dc 0$ac\n"
                }
                append text "x$group$copy n${group}${copy}d n${group}${copy}g n${group}${copy}s n${group}${copy}b $cell"
                append text " l=$l w=$wf nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter\n"
            }
            lappend saves "i(v${group}gd)" "@m.x${group}g.m$cell\[vth\]"
            lappend prints "real(i(v${group}gd))" "imag(i(v${group}gg))" "real(i(v${group}dd))" \
                "imag(i(v${group}dg))" "imag(i(v${group}db))" "imag(i(v${group}sg))"
        }
    }
    set vgs [lmap v [dict get $grid vgs] {expr {$v == 0 ? 0 : "$sign$v"}}]
    set vds [lmap v [dict get $grid vds] {expr {"$sign$v"}}]
    set step [expr {[lindex [dict get $grid vgs] 1] - [lindex [dict get $grid vgs] 0]}]
    append text ".save all [join $saves]\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nset appendwrite\nset numdgt=7\n"
    append text "foreach vd $vds\n  alter vds dc = \$vd\n"
    append text "  dc vgs 0 $sign[lindex [dict get $grid vgs] end] $sign$step\n"
    append text "  wrdata dc.txt [join $saves]\n  destroy all\nend\n"
    append text "foreach vd $vds\n  alter vds dc = \$vd\n  foreach vg $vgs\n    alter vgs dc = \$vg\n"
    append text "    ac lin 1 $hertz $hertz\n    echo point \$vd \$vg\n    print [join $prints]\n"
    append text "    destroy all\n  end\nend\n.endc\n.end\n"
    return $text
}

# rows of the table from the DC data and the AC log of one run
proc ::belstack::tables::rows {device folder log} {
    variable grid
    variable floor
    set sense [expr {[string match p* $device] ? -1 : 1}]
    set where [file join $folder dc.txt]
    set f [open $where]
    set lines [split [string trim [read $f]] \n]
    close $f

    # DC: one block of vgs rows for each vds, each under a line of vector names
    set count [llength [dict get $grid vgs]]
    set blocks [llength [dict get $grid vds]]
    if {[llength $lines] != $blocks * ($count + 1)} {
        error "$where has [llength $lines] lines where $blocks blocks of $count are due"
    }
    set groups [expr {[llength [dict get $grid l]] * [llength [dict get $grid wf]]}]
    for {set b 0} {$b < $blocks} {incr b} {
        set names [regexp -all -inline {\S+} [lindex $lines [expr {$b * ($count + 1)}]]]
        if {[llength $names] != 2 * $groups + 1} {
            error "$where block [expr {$b + 1}] names [llength $names] vectors"
        }
        for {set r 0} {$r < $count} {incr r} {
            set fields [regexp -all -inline {\S+} [lindex $lines [expr {$b * ($count + 1) + $r + 1}]]]
            if {[llength $fields] != [llength $names]} {
                error "$where block [expr {$b + 1}] row [expr {$r + 1}] is short"
            }
            set vgs [lindex [dict get $grid vgs] $r]
            if {abs(abs([lindex $fields 0]) - $vgs) > 1e-6} {
                error "$where block [expr {$b + 1}] row [expr {$r + 1}] is at vgs [lindex $fields 0], not $vgs"
            }
            foreach name [lrange $names 1 end] value [lrange $fields 1 end] {
                if {![::belstack::units::number $value]} {
                    error "$where: '$value' is not a number"
                }
                if {[regexp {^i\(v(\d+)gd\)$} $name -> group]} {
                    dict set dc $b $r $group id [expr {-$sense * $value}]
                } elseif {[regexp {^@m\.x(\d+)g\.m[a-z0-9_]+\[vth\]$} $name -> group]} {
                    dict set dc $b $r $group vth $value
                } else {
                    error "$where: unknown vector $name"
                }
            }
        }
    }

    # AC: a point line, then one 'expression = value' line for each print; the currents
    # flow out of the device into its 0 V sources, and capacitances are taken at 1e6 rad/s
    set ac {}
    set point ""
    foreach line [split $log \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> vd vg]} {
            set b [lsearch -real [dict get $grid vds] [expr {abs($vd)}]]
            set r [lsearch -real [dict get $grid vgs] [expr {abs($vg)}]]
            if {$b < 0 || $r < 0} { error "the log has a point $vd $vg off the grid" }
            set point [list $b $r]
            continue
        }
        if {![regexp {^(real|imag)\(i\(v(\d+)([gds])([gdsb])\)\) = (\S+)$} $line -> part group copy terminal value]} continue
        if {$point eq "" || ![::belstack::units::number $value]} {
            error "unreadable log line: $line"
        }
        set key [dict get {gd gm gg cgg dd gds dg cgd db cdb sg cgs} $copy$terminal]
        set scale [dict get {gm -1 gds -1 cgg -1e-6 cgd 1e-6 cdb 1e-6 cgs 1e-6} $key]
        dict set ac {*}$point $group $key [expr {$scale * $value}]
    }

    set rows {}
    set group 0
    foreach l [dict get $grid l] {
        foreach wf [dict get $grid wf] {
            incr group
            set b 0
            foreach vds [dict get $grid vds] {
                set r 0
                foreach vgs [dict get $grid vgs] {
                    if {![dict exists $ac $b $r $group cgs] || [dict size [dict get $ac $b $r $group]] != 6} {
                        error "the log lacks small-signal values at vds $vds, vgs $vgs, group $group"
                    }
                    set small [dict get $ac $b $r $group]
                    set id [dict get $dc $b $r $group id]
                    if {$id < -$floor} {
                        error "the drain current at l $l, wf $wf, vds $vds, vgs $vgs flows the wrong way ($id A)"
                    }
                    set id [expr {max($floor, $id)}]
                    lappend rows [list $l $wf $vds $vgs \
                        [format %.4g [expr {$id / $wf / 1e-6}]] \
                        [format %.4g [expr {[dict get $small gm] / $id}]] \
                        [format %.4g [expr {[dict get $small gds] / $id}]] \
                        [format %.4g [dict get $dc $b $r $group vth]] \
                        {*}[lmap key {cgg cgs cgd cdb} {format %.4g [expr {[dict get $small $key] / $wf / 1e-15}]}]]
                    incr r
                }
                incr b
            }
        }
    }
    return $rows
}

proc ::belstack::tables::write {path device corner rows} {
    variable diffusion
    set f [open $path.new w]
    puts $f "# $device tables at process [dict get $corner process], [dict get $corner temp] C, one finger of width wf with its own diffusions"
    puts $f "# generated by belstack tables (belstack/tables.tcl) from ngspice DC and AC sweeps of the kit's models; rebuild with make tables"
    puts $f "# magnitudes, source and body at 0 V; id_w is the drain terminal current (uA/um), gm_id and gds_id in 1/V, vth in V as the model reports it (positive for both types), capacitances in fF/um"
    puts $f "# cgg = dQg/dVg, cgs = -dQg/dVs, cgd = -dQg/dVd, cdb = -dQb/dVd, overlaps and junctions included ($diffusion um diffusions), from AC at one radian a microsecond"
    puts $f "# gmin 1e-21 S, so that the simulator's own junction conductance stays out of the off-current, and abstol 1e-20 A"
    puts $f "# drain currents under $::belstack::tables::floor A are within the runs' numerical noise and are written as that bound"
    puts $f "# device $device"
    puts $f "# process [dict get $corner process]"
    puts $f "# temp [dict get $corner temp]"
    puts $f [join [concat $::belstack::table::axes [dict keys $::belstack::table::columns]] \t]
    foreach row $rows {
        puts $f [join $row \t]
    }
    close $f
    file rename -force $path.new $path
}

# every device at every process and temperature of the spec's corners, into FOLDER
proc ::belstack::tables::build {spec folder {runs build/tables}} {
    variable devices
    set kit [dict get $spec kit]
    set jobs {}
    foreach device $devices {
        foreach corner [dict get $spec corners] {
            set name [name $device $corner]
            if {[dict exists $jobs $name]} continue
            set deck [::belstack::ngspice::deck [file join $runs $name] [deck $kit $device $corner]]
            file delete [file join $runs $name dc.txt]
            dict set jobs $name [list $deck $device $corner]
        }
    }
    set decks [lmap {name job} $jobs {lindex $job 0}]
    set logs [::belstack::ngspice::run $decks ::belstack::tables::progress]
    file mkdir $folder
    foreach {name job} $jobs log $logs {
        lassign $job deck device corner
        if {[catch {rows $device [file dirname $deck] $log} rows]} {
            error "tables: $name: $rows"
        }
        write [file join $folder $name.tsv] $device $corner $rows
    }
    return [lmap name [dict keys $jobs] {file join $folder $name.tsv}]
}

proc ::belstack::tables::progress {done count deck} {
    puts "tables: $done of $count runs done ([file tail [file dirname $deck]])"
    flush stdout
}
