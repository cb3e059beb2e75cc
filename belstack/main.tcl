namespace eval ::belstack {
    variable usage {usage: belstack COMMAND ...
  spec SPEC [--out FOLDER]      check a spec and write it, in SI units, to FOLDER/BLOCK.tcl (build/spec)
  tables SPEC [--out FOLDER]    sweep the kit's nfet_01v8 and pfet_01v8 at the spec's corners into FOLDER (build/gmid)
  size SPEC [--tables FOLDER] [--out FOLDER] [--report PATH] [--runs FOLDER]
                                size the block from the tables (data/gmid), confirm and correct it by the
                                hold and fire benches at every corner (runs in build/size/runs), and write
                                FOLDER/BLOCK.tcl (build/size) and the report PATH (doc/sizing_BLOCK.rst);
                                nothing is written when refused
  netlist SIZING [--out FOLDER] write the schematic netlist of a sizing into FOLDER (netlist)
  benches SIZING [--out FOLDER] write the hold and fire benches of a sizing into FOLDER (bench)
  layout SIZING [--out FOLDER]  write the Magic Tcl of stack_core and of the whole block and the core's p-well
                                areas into FOLDER (build/layout), and have Magic write FOLDER/stack_core.gds and
                                FOLDER/BLOCK.gds
  wells SIZING [--layout FOLDER]
                                have Magic extract FOLDER/stack_core.gds (build/layout) and fail where its p-wells
                                differ from those that the writer draws for the sizing
  wiring SIZING CORE [--out PATH] [--against PATH]
                                the wiring capacitance of the stack's nodes in the capacitance-only extracted core
                                CORE, as charge per volt and um of stack width for the fall relation, into PATH
                                (build/layout/stack_core_wiring.tsv); fails when it is more than 5 percent from
                                the charge in the --against file that the sizing read
  study rc SPEC SIZING [--out PATH] [--runs FOLDER]
                                run the hold bench of a sizing at every corner over Rc, across both of its
                                bounds, into PATH (tests/cases/rc_sweep.tsv; runs in build/study)
  study montecarlo SPEC SIZING [--corner NAME] [--samples N] [--out PATH] [--runs FOLDER]
                                run the hold bench with the kit's mismatch, seeds 1 to N (40) at one corner
                                (ss_cold), into PATH (tests/cases/hold_montecarlo_CORNER.tsv; runs in build/study)
  study fire SPEC SIZING [--tables FOLDER] [--out PATH] [--runs FOLDER]
                                run the fire bench at every corner on the sized design and on each attempt at a
                                lower fire-edge stress, into PATH (tests/cases/stress_fire_attempts.tsv; runs in build/study)
  study extracted SPEC SIZING --core PATH [--samples N] [--out PATH] [--runs FOLDER]
                                run both benches at every corner on the schematic, on the extracted core PATH and on
                                that core with its p-well capacitors to hv less the p-wells' overlap, and the hold bench
                                at tt with mismatch, seeds 1 to N (40), on each, into PATH (tests/cases/extracted_core.tsv;
                                runs in build/study/extracted)
  study powerup SPEC SIZING (--core PATH | --block PATH) [--out PATH] [--runs FOLDER]
                                ramp hv from 0 V on the extracted core or block at every corner and find its operating
                                points from either side, into PATH (tests/cases/powerup.tsv; runs in build/study/powerup)
  study crossings SPEC SIZING [--block PATH] [--out PATH] [--runs FOLDER]
                                run both benches on the schematic, or on the extracted block PATH, at every crossing of
                                the spec's ranges, into PATH (tests/cases/crossings.tsv; runs in build/study/crossings)
  study caps SPEC SIZING [--out PATH] [--runs FOLDER]
                                run the hold bench at every corner with each turn-on capacitor drawn at 0.1 to 1000
                                times its size, one at a time, and over the mismatch seeds of a row with samples at the
                                factors that decide it, into PATH (tests/cases/divider_cap_sweep.tsv; runs in
                                build/study/caps)
  study junctions SPEC SIZING --block PATH [--out PATH] [--runs FOLDER]
                                run the hold bench at every corner on the extracted block PATH with the p-well
                                junction diodes and without them, into PATH (tests/cases/junctions_block.tsv;
                                runs in build/study/junctions)}
}

# a dict into FOLDER/NAME.tcl, one key a line under a comment, replaced whole
proc ::belstack::dictfile {folder name comment values} {
    file mkdir $folder
    set path [file join $folder $name.tcl]
    set f [open $path.new w]
    puts $f "# $comment"
    dict for {key value} $values {
        puts $f [list $key $value]
    }
    close $f
    file rename -force $path.new $path
    return $path
}

proc ::belstack::options {arguments defaults} {
    set positional {}
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $defaults $key] || ![llength $arguments]} {
                error "unknown option or missing value: $word"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } else {
            lappend positional $word
        }
    }
    list $positional $options
}

proc ::belstack::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        spec {
            lassign [options $arguments {out build/spec}] positional options
            if {[llength $positional] != 1} { error $usage }
            set spec [::belstack::spec::read [lindex $positional 0]]
            puts "spec: wrote [::belstack::spec::write $spec [dict get $options out]]"
        }
        tables {
            lassign [options $arguments {out build/gmid}] positional options
            if {[llength $positional] != 1} { error $usage }
            set spec [::belstack::spec::read [lindex $positional 0]]
            set paths [::belstack::tables::build $spec [dict get $options out]]
            puts "tables: wrote [llength $paths] tables to [dict get $options out]"
        }
        size {
            lassign [options $arguments {tables data/gmid out build/size report "" runs build/size/runs}] positional options
            if {[llength $positional] != 1} { error $usage }
            set spec [::belstack::spec::read [lindex $positional 0]]
            set sizing [::belstack::size::size $spec [dict get $options tables] [dict get $options runs]]
            foreach miss [dict get $sizing confirm unmet] {
                lassign $miss budget corner value limit
                puts "size: the $budget budget is missed: [format %.5g $value] at $corner against [format %.5g $limit]"
            }
            foreach reason [dict get $sizing confirm stuck] { puts "size: $reason" }
            set missed [::belstack::size::missedrows $sizing]
            foreach row $missed {
                set best [dict get $sizing confirm rows_best "[dict get $row name] [dict get $row bound]"]
                puts "size: the row [dict get $row name] is missed: [format %.5g [dict get $row value]] [dict get $row unit] at [dict get $row corner]\
                    against [dict get $row bound] [dict get $row limit]; the best was [format %.5g [dict get $best value]] at [dict get $best corner] in pass [dict get $best pass]"
            }
            set report [dict get $options report]
            if {$report eq ""} { set report doc/sizing_[dict get $spec block].rst }
            # a design that misses a row is not written, so that make stops at it
            if {![llength $missed]} { puts "size: wrote [::belstack::size::write $sizing [dict get $options out]]" }
            puts "size: wrote [::belstack::size::report $sizing $report]"
            if {[llength $missed]} {
                error "size [dict get $spec block]: [llength $missed] row(s) of the specification missed after the last pass ([join [lmap row $missed {dict get $row name}] {, }]); the sizing is not written, and $report names the best figures"
            }
        }
        netlist {
            lassign [options $arguments {out netlist}] positional options
            if {[llength $positional] != 1} { error $usage }
            set sizing [::belstack::size::read [lindex $positional 0]]
            puts "netlist: wrote [::belstack::netlist::write $sizing [dict get $options out]]"
        }
        benches {
            lassign [options $arguments {out bench}] positional options
            if {[llength $positional] != 1} { error $usage }
            set sizing [::belstack::size::read [lindex $positional 0]]
            puts "benches: wrote [::belstack::benches::write $sizing [dict get $options out]]"
        }
        layout {
            lassign [options $arguments {out build/layout}] positional options
            if {[llength $positional] != 1} { error $usage }
            set sizing [::belstack::size::read [lindex $positional 0]]
            set folder [dict get $options out]
            lassign [::belstack::layout::write $sizing $folder] script report wells whole
            puts "layout: wrote $script, $whole and $report"
            puts "layout: wrote [::belstack::layout::gds $script]"
            puts "layout: wrote [::belstack::layout::gds $whole]"
        }
        wells {
            lassign [options $arguments {layout build/layout}] positional options
            if {[llength $positional] != 1} { error $usage }
            set sizing [::belstack::size::read [lindex $positional 0]]
            set wells [dict get [::belstack::layout::core $sizing] wells]
            set gds [file join [dict get $options layout] stack_core.gds]
            lassign [::belstack::layout::check $gds $wells] measured misses
            if {[llength $misses]} { error "wells: the drawn p-wells differ from Magic's extraction of $gds: [join $misses {; }]" }
            puts "wells: the [llength $wells] drawn p-wells agree with Magic's extraction of $gds"
        }
        wiring {
            lassign [options $arguments {out build/layout/stack_core_wiring.tsv against ""}] positional options
            if {[llength $positional] != 2} { error $usage }
            lassign $positional sizingpath corepath
            set sizing [::belstack::size::read $sizingpath]
            set core [::belstack::study::core $corepath [dict get $sizing depth]]
            lassign [::belstack::wiring::measure $core $sizing [::belstack::study::overlap [::belstack::kit::techfile [dict get $sizing kit]]]] pairs charge
            set command "belstack wiring $sizingpath $corepath"
            set path [::belstack::wiring::write $sizing $pairs $charge $corepath [dict get $options out] $command]
            puts "wiring: wrote $path"
            if {[dict get $options against] ne ""} {
                set miss [::belstack::wiring::against [::belstack::wiring::charge $path] \
                    [::belstack::wiring::charge [dict get $options against]] $::belstack::wiring::tolerance]
                if {$miss ne ""} { error "wiring: $miss; run make update-wiring and size again" }
                puts "wiring: within [expr {round(100 * $::belstack::wiring::tolerance)}] percent of [dict get $options against]"
            }
        }
        study {
            lassign [options $arguments {out "" runs build/study corner ss_cold samples 40 tables data/gmid core "" block ""}] positional options
            if {[llength $positional] != 3 || [lindex $positional 0] ni {rc montecarlo fire extracted powerup crossings junctions caps}} { error $usage }
            lassign $positional what specpath sizingpath
            set spec [::belstack::spec::read $specpath]
            set sizing [::belstack::size::read $sizingpath]
            set out [dict get $options out]
            set core [dict get $options core]
            set samples [dict get $options samples]
            set block [dict get $options block]
            if {$what eq "extracted" && $core eq ""} { error "study: extracted needs --core PATH" }
            if {$what eq "powerup" && ($core eq "") == ($block eq "")} { error "study: powerup needs one of --core PATH and --block PATH" }
            if {![string is integer -strict $samples] || $samples < 2} { error "study: --samples $samples is not a count of at least 2" }
            if {$what eq "junctions"} {
                if {$block eq ""} { error "study: junctions needs --block PATH" }
                if {$out eq ""} { set out tests/cases/junctions_block.tsv }
                set results [::belstack::study::junctions $sizing $spec $block [file join [dict get $options runs] junctions]]
                set command "belstack study junctions $specpath $sizingpath --block $block"
                puts "study: wrote [::belstack::study::write_junctions $sizing $spec $results $block $out $command]"
            } elseif {$what eq "extracted"} {
                if {$out eq ""} { set out tests/cases/extracted_core.tsv }
                lassign [::belstack::study::extracted $sizing $spec $core $samples [file join [dict get $options runs] extracted]] results caps typical
                set command "belstack study extracted $specpath $sizingpath --core $core --samples $samples"
                puts "study: wrote [::belstack::study::write_extracted $sizing $spec $results $caps $typical $samples $core $out $command]"
            } elseif {$what eq "powerup"} {
                if {$out eq ""} { set out tests/cases/powerup.tsv }
                set kind [expr {$core ne "" ? "core" : "block"}]
                set netlist [expr {$core ne "" ? $core : $block}]
                lassign [::belstack::study::powerup $sizing $spec $kind $netlist [file join [dict get $options runs] powerup]] results settle
                set command "belstack study powerup $specpath $sizingpath --$kind $netlist"
                lassign [::belstack::study::write_powerup $sizing $spec $results $settle $kind $netlist $out $command] path away
                puts "study: runs that end away from the operating point from the taps: [expr {[llength $away] ? [join $away {, }] : "none"}]"
                puts "study: wrote $path"
            } elseif {$what eq "caps"} {
                if {$out eq ""} { set out tests/cases/divider_cap_sweep.tsv }
                set results [::belstack::study::caps $sizing $spec [file join [dict get $options runs] caps]]
                set mc [::belstack::study::cap_samples $sizing $spec $results [file join [dict get $options runs] caps samples]]
                set command "belstack study caps $specpath $sizingpath"
                lassign [::belstack::study::write_caps $sizing $spec $results $mc $out $command] path summary notes
                foreach line [concat $summary $notes] { puts "study: $line" }
                puts "study: wrote $path"
            } elseif {$what eq "crossings"} {
                if {$out eq ""} { set out tests/cases/crossings.tsv }
                set on "the schematic"
                set command "belstack study crossings $specpath $sizingpath"
                if {$block ne ""} {
                    set sizing [::belstack::study::extraction $sizing block $block]
                    set on "the block from $block"
                    append command " --block $block"
                }
                lassign [::belstack::study::cross $sizing $spec [file join [dict get $options runs] crossings]] crossings results
                lassign [::belstack::study::write_crossings $sizing $spec $crossings $results $on $out $command] path summary notes
                foreach line [concat $summary $notes] { puts "study: $line" }
                puts "study: wrote $path"
            } elseif {$what eq "fire"} {
                if {$out eq ""} { set out tests/cases/stress_fire_attempts.tsv }
                lassign [::belstack::study::fire $sizing $spec [dict get $options tables] [file join [dict get $options runs] fire]] rows networks
                set command "belstack study fire $specpath $sizingpath"
                puts "study: wrote [::belstack::study::write_fire $sizing $rows $networks $out $command]"
            } elseif {$what eq "rc"} {
                if {$out eq ""} { set out tests/cases/rc_sweep.tsv }
                set rows [::belstack::study::sweep $sizing $spec [dict get $options runs]]
                set command "belstack study rc $specpath $sizingpath"
                puts "study: wrote [::belstack::study::write $sizing $rows $out $command]"
            } else {
                set corner [::belstack::size::corner $spec [dict get $options corner]]
                if {$out eq ""} { set out tests/cases/hold_montecarlo_[dict get $corner name].tsv }
                set rows [::belstack::study::montecarlo $sizing $corner $samples [file join [dict get $options runs] montecarlo]]
                set command "belstack study montecarlo $specpath $sizingpath --corner [dict get $corner name] --samples $samples"
                puts "study: wrote [::belstack::study::write_montecarlo $sizing $corner $rows $out $command]"
            }
        }
        default {
            error $usage
        }
    }
}
