namespace eval ::belstack::study {
    variable figures {held_v stress_rearm_v armed_v rearm_us}
    variable spread_figures {stress_v stress_rearm_v stress_fall_v stress_rise_v spread_v spread_armed_v held_v armed_v von_v}
    # Rc factors on both bounds
    variable below {0.0625 0.25 0.5 0.75 1.0}
    variable above {1.0 1.5 2.0 4.0}
}

# Rc redrawn for a resistance
proc ::belstack::study::rc {sizing spec ohms} {
    set kit [dict get $sizing kit]
    set typical [::belstack::size::typical $spec]
    set length [::belstack::size::length $kit $typical $ohms]
    dict set sizing rc length $length
    dict set sizing rc ohms [::belstack::passives::resistor $kit $typical [dict get $sizing rc width] $length]
    return $sizing
}

# hold bench over Rc
proc ::belstack::study::sweep {sizing spec folder} {
    variable figures
    variable below
    variable above
    set values {}
    foreach factor $below { lappend values [expr {$factor * [dict get $sizing rc min]}] }
    lappend values [dict get $sizing rc ohms]
    foreach factor $above { lappend values [expr {$factor * [dict get $sizing rc max]}] }
    set rows {}
    set index 0
    foreach ohms [lsort -real -unique $values] {
        incr index
        set swept [rc $sizing $spec $ohms]
        set runs [::belstack::confirm::run $swept [dict get $spec corners] [file join $folder rc$index] hold]
        dict for {corner run} $runs {
            set row [list [dict get $swept rc ohms] $corner]
            foreach figure $figures {
                if {$figure eq "rearm_us" && ![dict exists $run rearm_us]} {
                    if {![dict exists $run errors rearm_us]} { error "study: no rearm_us at $corner" }
                    lappend row unsettled
                } else {
                    lappend row [dict get $run $figure]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Rc bounds from the runs
proc ::belstack::study::bounds {rows stress held} {
    set worst {}
    if {![llength $rows]} { error "study: no rows" }
    foreach row $rows {
        lassign $row ohms corner held_v stress_v
        foreach value [list $ohms $held_v $stress_v] {
            if {![string is double -strict $value]} { error "study: '$row' is not a row of numbers" }
        }
        if {![dict exists $worst $ohms]} { dict set worst $ohms [list $held_v $stress_v] }
        lassign [dict get $worst $ohms] least most
        dict set worst $ohms [list [expr {min($least, $held_v)}] [expr {max($most, $stress_v)}]]
    }
    set low ""
    set high ""
    foreach ohms [lsort -real [dict keys $worst]] {
        lassign [dict get $worst $ohms] least most
        if {$low eq "" && $most <= $stress} { set low $ohms }
        if {$least >= $held} { set high $ohms }
    }
    list $low $high
}

proc ::belstack::study::write {sizing rows path command} {
    variable figures
    set budget [dict get $sizing budgets]
    set held [expr {[dict get $sizing hv] - [dict get $budget held]}]
    lassign [bounds $rows [dict get $budget stress] $held] low high
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# Rc sweep of [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# hold bench at every corner on the schematic with the pw2dn junctions, every other size as sized;"
    set unsettled [llength [lsearch -all -exact [lmap row $rows {lindex $row end}] unsettled]]
    puts $f "# rearm_us is the time until out is within [format %g $::belstack::benches::band] V of its held level and every drain within\
[format %g [expr {100 * $::belstack::benches::drain_band}]] percent of hv of its own; unsettled marks the $unsettled rows still off at the end of\
the bench's re-arm window, [format %g $::belstack::benches::window] times the sized [format %.4g [expr {[dict get $sizing rearm simulated] * 1e6}]] us"
    puts $f [format "# bounds of the equations: %.4g to %.4g MOhm, sized %.4g MOhm" \
        [expr {[dict get $sizing rc min] / 1e6}] [expr {[dict get $sizing rc max] / 1e6}] [expr {[dict get $sizing rc ohms] / 1e6}]]
    foreach {what value limit} [list "re-arm stress within [dict get $budget stress] V at every corner from" $low "least swept" \
            "held level at or above [format %.4g $held] V at every corner up to" $high "greatest swept"] {
        puts $f [expr {$value eq "" ? "# $what no swept Rc" : [format "# %s %.4g MOhm (%s)" $what [expr {$value / 1e6}] $limit]}]
    }
    puts $f [join [list rc_mohm corner {*}$figures] \t]
    foreach row $rows {
        set fields [list [format %.4g [expr {[lindex $row 0] / 1e6}]] [lindex $row 1]]
        foreach value [lrange $row 2 end] { lappend fields [expr {$value eq "unsettled" ? $value : [format %.5g $value]}] }
        puts $f [join $fields \t]
    }
    close $f
    file rename -force $path.new $path
    return $path
}

# hold bench Monte Carlo
proc ::belstack::study::montecarlo {sizing corner samples folder} {
    variable spread_figures
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} { lappend seeds $seed }
    set runs [::belstack::confirm::samples $sizing hold $corner $seeds $folder]
    set rows {}
    dict for {seed figures} $runs {
        set row [list $seed]
        foreach figure $spread_figures { lappend row [dict get $figures $figure] }
        lappend rows $row
    }
    return $rows
}

proc ::belstack::study::write_montecarlo {sizing corner rows path command} {
    variable spread_figures
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# hold bench of [dict get $sizing block] at [dict get $corner name] with the kit's mismatch, one run a seed:\
written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# the last rows give the mean, the sample sigma and the mean plus and less three sigma of each figure"
    puts $f [join [list seed {*}$spread_figures] \t]
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                close $f
                file delete $path.new
                error "study: sample [lindex $row 0] has '$value', not a number"
            }
        }
        puts $f [join [list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.5g $value}]] \t]
    }
    set summary {mean {} sigma {} mean_plus_3sigma {} mean_less_3sigma {}}
    for {set column 1} {$column <= [llength $spread_figures]} {incr column} {
        lassign [::belstack::clamp::statistics [lmap row $rows {lindex $row $column}]] mean sigma
        foreach {key value} [list mean $mean sigma $sigma mean_plus_3sigma [expr {$mean + 3 * $sigma}] mean_less_3sigma [expr {$mean - 3 * $sigma}]] {
            dict lappend summary $key [format %.5g $value]
        }
    }
    dict for {key values} $summary { puts $f [join [list $key {*}$values] \t] }
    close $f
    file rename -force $path.new $path
    return $path
}

# every attempt at the fire-edge stress keeps the sized stack width and corrections, and is sized
# again by the equations
namespace eval ::belstack::study {
    variable attempts {
        sized {} {} "the design as sized"
        reach {reach 0.85} {} "the top gate capacitor takes its kick 85 percent of the way to its limit, not 75"
        balance {} {balance 4.0} "balance capacitors four times the sized ones, a core change (R28)"
        gate_length {length 0.5} {} "gate capacitors at l = 0.5 um, whose higher threshold takes less of the kick"
        row {} {fall 2.0} "the drive chosen for the 500 ps row instead of the 250 ps budget"
    }
    variable fire_figures {stress_v device term fall_ps vds_v vgs_v over_ns}
}

# one attempt, sized again
proc ::belstack::study::attempt {spec tables sizing gate adjust} {
    set merged [dict merge [dict get $sizing adjust] [dict create fingers [dict get $sizing device fingers]] $adjust]
    if {[dict exists $adjust balance] && [dict exists $sizing adjust balance]} {
        dict set merged balance [expr {[dict get $sizing adjust balance] * [dict get $adjust balance]}]
    }
    # the gate settings are variables of the gate namespace, so each is set for this sizing and put back after it
    set saved {}
    dict for {name value} $gate {
        dict set saved $name [set ::belstack::gate::$name]
        set ::belstack::gate::$name $value
    }
    try {
        set result [::belstack::size::equations $spec $tables $merged]
    } finally {
        dict for {name value} $saved { set ::belstack::gate::$name $value }
    }
    dict set result rearm [dict get $sizing rearm]
    return $result
}

# attempts through both benches
proc ::belstack::study::fire {sizing spec tables folder} {
    variable attempts
    set rows {}
    set networks {}
    foreach {name gate adjust what} $attempts {
        if {[catch {attempt $spec $tables $sizing $gate $adjust} tried options]} {
            if {[dict get $options -errorcode] ne {BELSTACK SIZE}} { return -options $options $tried }
            dict set networks $name [list refused $tried]
            continue
        }
        dict set networks $name [list [dict get $tried turn_on farads] [dict get $tried gate_caps farads] \
            [dict get $tried gate_caps l] [dict get $tried balance] [dict get $tried gate drive]]
        set runs [::belstack::confirm::run $tried [dict get $spec corners] [file join $folder $name]]
        set holds {}
        foreach {figure sense} {stress_v max spread_v max armed_v min held_v min on_v max} {
            lappend holds [lindex [::belstack::size::worst $sense [dict map {corner run} $runs {dict get $run $figure}]] 0]
        }
        dict lappend networks $name $holds
        dict for {corner run} $runs {
            lassign [::belstack::size::stressing $run [dict get $tried depth]] value device term
            set vds [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 1 [dict get $tried depth]] {dict get $run vds${i}_v}]]
            set vgs [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 2 [dict get $tried depth]] {dict get $run vgs${i}_v}]]
            set over [tcl::mathfunc::max {*}[lmap i [::belstack::size::range 1 [dict get $tried depth]] {dict get $run over${i}_ns}]]
            lappend rows [list $name $corner [dict get $run stress_fire_v] M$device $term [dict get $run fall_ps] $vds $vgs $over]
        }
    }
    list $rows $networks
}

# worst of each attempt
proc ::belstack::study::attempt_worst {rows} {
    if {![llength $rows]} { error "study: no rows" }
    set stresses {}
    set falls {}
    foreach row $rows {
        lassign $row name corner stress device term fall
        foreach value [list $stress $fall] {
            if {![string is double -strict $value]} { error "study: '$row' is not a row of figures" }
        }
        dict set stresses $name $corner $stress
        dict set falls $name $corner $fall
    }
    set result {}
    dict for {name values} $stresses {
        dict set result $name [concat [::belstack::size::worst max $values] [::belstack::size::worst max [dict get $falls $name]]]
    }
    return $result
}

proc ::belstack::study::write_fire {sizing rows networks path command} {
    variable attempts
    variable fire_figures
    set worst [attempt_worst $rows]
    set budget [expr {[dict get $sizing budgets fall] * 1e12}]
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# attempts at the fire-edge stress of [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# fire bench at every corner on the schematic with the pw2dn junctions, until every gate has recovered, and the hold bench beside it;"
    puts $f "# stress_v counts |Vds| of M1 to M4 and |Vgs| and |Vgd| of M2 to M4, the rating is [dict get $sizing rating] V, the fall budget [format %.4g $budget] ps"
    foreach {name gate adjust what} $attempts {
        puts $f "# $name: $what"
        if {[lindex [dict get $networks $name] 0] eq "refused"} {
            puts $f "#   refused by the equations: [lindex [dict get $networks $name] 1]"
            continue
        }
        lassign [dict get $networks $name] turn_on gate_caps length balance drive holds
        lassign [dict get $worst $name] stress corner fall fall_corner
        puts $f [format "#   turn-on %s fF, gate capacitors %s fF at l = %s um, balance sides %s um, drive %.3f V" \
            [join [lmap c $turn_on {format %.4g [expr {$c * 1e15}]}] /] [join [lmap c $gate_caps {format %.4g [expr {$c * 1e15}]}] /] \
            $length [join $balance /] $drive]
        puts $f [format "#   worst stress %.4g V at %s, worst fall %.4g ps at %s%s" $stress $corner $fall $fall_corner \
            [expr {$fall > $budget ? ", past the fall budget" : ""}]]
        puts $f [format "#   hold bench at the sized re-arm time, worst corners: stress_off %.4g V, spread %.3g V, armed %.4g V, held %.4g V, on %.3g V" {*}$holds]
    }
    puts $f [join [list attempt corner {*}$fire_figures] \t]
    foreach row $rows {
        set fields [lrange $row 0 1]
        lappend fields [format %.4g [lindex $row 2]] [lindex $row 3] [lindex $row 4]
        foreach value [lrange $row 5 end] { lappend fields [format %.4g $value] }
        puts $f [join $fields \t]
    }
    close $f
    file rename -force $path.new $path
    return $path
}

namespace eval ::belstack::study {
    variable extracted_figures {held_v leakage_ua stress_v stress_rearm_v stress_fall_v stress_rise_v spread_v spread_armed_v
        on_v armed_v rearm_us von_v standby_ua fall_ps delay_ps stress_fire_v g1_least_v}
    variable variants {schematic extracted once}
}

# extracted core in the schematic's ports
proc ::belstack::study::core {path depth} {
    subcircuit $path stack_core [::belstack::netlist::core_ports $depth] core
}

# the one subcircuit NAME of an extraction, in the schematic's ports PORTS
proc ::belstack::study::subcircuit {path name ports what} {
    if {[catch {open $path} f]} { error "study: the $what $path cannot be read" }
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "study: $path begins with a continuation line" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    set heads [lsearch -all -regexp $lines {(?i)^\.subckt\s}]
    if {[llength $heads] != 1} { error "study: $path holds [llength $heads] subcircuits, not the one $name" }
    set head [lindex $lines [lindex $heads 0]]
    if {[lindex $head 1] ne $name} { error "study: the subcircuit in $path is [lindex $head 1], not $name" }
    if {[lrange $head 2 end] ne $ports} { error "study: the $what in $path has the ports '[lrange $head 2 end]', not '$ports'" }
    set first [lindex $heads 0]
    set last [lsearch -regexp $lines {(?i)^\.ends(\s|$)}]
    if {$last < $first} { error "study: the $what in $path has no .ends" }
    foreach line [concat [lrange $lines 0 $first-1] [lrange $lines $last+1 end]] {
        if {[string tolower $line] ne ".end"} { error "study: $path has '$line' outside its subcircuit" }
    }
    set body [lrange $lines $first+1 $last-1]
    if {![llength $body]} { error "study: the $what in $path is empty" }
    foreach line $body {
        if {![regexp {^[XxCcRrDdMm]\S*\s} $line]} { error "study: the $what in $path has the unreadable line '$line'" }
        if {[string match -nocase c* $line] && ([llength $line] != 4 || ![::belstack::units::number [lindex $line 3]])} {
            error "study: the $what in $path has the capacitor '$line', not NAME NET NET FARADS"
        }
    }
    join [list $head {*}$body ".ends $name"] \n
}

# core subcircuit replaced
proc ::belstack::study::swap {netlist core} {
    set lines [split [string trimright $netlist \n] \n]
    set first [lsearch -all -regexp $lines {^\.subckt stack_core\s}]
    set last [lsearch -all -exact $lines ".ends stack_core"]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
        error "study: the netlist has no single stack_core subcircuit to replace"
    }
    return [join [lreplace $lines $first $last {*}[split $core \n]] \n]\n
}

# p-well overlap of the deep n-well, F/um2
proc ::belstack::study::overlap {path} {
    if {[catch {open $path} f]} { error "study: $path cannot be read" }
    set text [read $f]
    close $f
    set values [lsort -unique [lmap {match value} [regexp -all -line -inline {^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+(\S+)\s*$} $text] {set value}]]
    if {![llength $values]} { error "study: $path gives no overlap of pwell on dnwell" }
    if {[llength $values] > 1 || ![::belstack::units::number [lindex $values 0]] || [lindex $values 0] <= 0} {
        error "study: $path gives the overlap of pwell on dnwell as '[join $values {, }]', not one positive number"
    }
    # aF/um2
    expr {[lindex $values 0] * 1e-18}
}

proc ::belstack::study::techfile {kit} {
    ::belstack::kit::techfile $kit
}

# p-well capacitors to hv, by the nfets' body nets; an extraction with resistance splits a net into
# nodes NET__..., and the pieces between different nodes add up
proc ::belstack::study::wellcaps {core sizing overlap} {
    set depth [dict get $sizing depth]
    set wells {}
    for {set i 1} {$i <= $depth} {incr i} {
        dict set wells [expr {$i == 1 ? "vss" : "d[expr {$i - 1}]"}] [lindex [dict get $sizing wells] $i-1]
    }
    set bodies {}
    foreach line [split $core \n] {
        if {[string match -nocase x* $line] && [string match *nfet_01v8 [lindex $line 5]]} { lappend bodies [net [lindex $line 4]] }
    }
    set bodies [lsort -unique $bodies]
    if {$bodies ne [lsort [dict keys $wells]]} {
        error "study: the core's nfets sit on the bodies '$bodies', not on the p-wells '[lsort [dict keys $wells]]'"
    }
    set pieces {}
    set pairs {}
    foreach line [split $core \n] {
        if {![string match -nocase c* $line]} continue
        lassign $line name one two farads
        set nets [lsort [list [net $one] [net $two]]]
        if {[lindex $nets 0] ne "hv" && [lindex $nets 1] ne "hv"} continue
        set well [lindex [lsearch -all -inline -not -exact $nets hv] 0]
        if {![dict exists $wells $well]} continue
        set pair [lsort [list $one $two]]
        if {$pair in $pairs} { error "study: the core has two capacitors from the p-well $well to hv" }
        lappend pairs $pair
        dict lappend pieces $well [list $name $farads]
    }
    set found {}
    foreach well [dict keys $wells] {
        if {![dict exists $pieces $well]} { error "study: the core has no capacitor from the p-well $well to hv" }
        set farads [::tcl::mathop::+ 0.0 {*}[lmap piece [dict get $pieces $well] {lindex $piece 1}]]
        set names [lmap piece [dict get $pieces $well] {lindex $piece 0}]
        set share [expr {[dict get $wells $well area] * $overlap}]
        if {$farads < $share * (1 - 1e-3)} {
            error [format "study: %s from %s to hv is %.4g F, less than the p-well's overlap of %.4g F" [join $names +] $well $farads $share]
        }
        dict set found $well [list $names $farads [expr {min($share, $farads)}]]
    }
    return $found
}

# the net of an extracted node
proc ::belstack::study::net {node} {
    regsub {__.*$} $node {}
}

# each p-well's overlap taken out of its capacitors, in proportion, since the benches' pw2dn diodes carry
# the junction
proc ::belstack::study::once {core caps} {
    set scales {}
    dict for {net cap} $caps {
        lassign $cap names farads share
        foreach name $names { dict set scales $name [expr {($farads - $share) / $farads}] }
    }
    set lines {}
    foreach line [split $core \n] {
        if {[string match -nocase c* $line] && [dict exists $scales [lindex $line 0]]} {
            set line [join [lreplace $line 3 3 [format %.6g [expr {[lindex $line 3] * [dict get $scales [lindex $line 0]]}]]]]
        }
        lappend lines $line
    }
    join $lines \n
}

# runs that may stop, as {ran FIGURES} or {stopped REASON}
proc ::belstack::study::launch {jobs folder} {
    set decks {}
    set expected {}
    set allowed {}
    foreach job $jobs {
        lassign $job name text
        set deck [::belstack::ngspice::deck [file join $folder $name] $text $::belstack::confirm::init]
        file delete [file rootname $deck].log
        lappend decks $deck
        lappend expected [::belstack::confirm::names $text]
        lappend allowed {*}[::belstack::confirm::guarded $text]
    }
    set allowed [lsort -unique $allowed]
    # cleared first, because a launch that fails before any run leaves the last one's state
    set ::belstack::ngspice::status {}
    set failure ""
    catch {::belstack::ngspice::run $decks "" $allowed} failure
    set status $::belstack::ngspice::status
    set made 0
    foreach deck $decks {
        if {[dict exists $status $deck]} { incr made }
    }
    if {!$made} { error "study: no run was made: $failure" }
    set results {}
    foreach deck $decks names $expected {
        lappend results [outcome $deck $names $allowed $status $failure]
    }
    return $results
}

proc ::belstack::study::outcome {deck names allowed status failure} {
    if {![dict exists $status $deck]} { return [list stopped "not run: $failure"] }
    lassign [::belstack::ngspice::verdict $deck $allowed] state log
    if {$state ne "ran"} { return [list stopped $log] }
    if {[catch {::belstack::confirm::parse $log $names} figures]} { return [list stopped $figures] }
    list ran $figures
}

# figures of one case by bench, with error for a guarded figure and stopped for a stopped run
proc ::belstack::study::cells {outcomes label} {
    set values {}
    set notes {}
    dict for {bench outcome} $outcomes {
        lassign $outcome state result
        if {$state eq "stopped"} {
            dict set values stopped $bench $result
            lappend notes "stopped: $label $bench: $result"
            continue
        }
        dict for {name value} $result {
            if {$name eq "errors"} {
                dict for {figure message} $value {
                    dict set values $figure error
                    lappend notes "error: $label $bench $figure: $message"
                }
                continue
            }
            if {$bench eq "fire" && $name eq "stress_v"} { set name stress_fire_v }
            dict set values $name $value
        }
    }
    list $values $notes
}

# one cell
proc ::belstack::study::cell {values name bench} {
    if {[dict exists $values $name]} {
        set value [dict get $values $name]
        return [expr {[string is double -strict $value] ? [format %.5g $value] : $value}]
    }
    if {[dict exists $values stopped $bench]} { return stopped }
    error "study: no $name from the $bench bench"
}

proc ::belstack::study::bench_of {figure} {
    expr {$figure in {fall_ps delay_ps stress_fire_v g1_least_v} || [regexp {^(vds|vgs|vgd)\d+_v$|^over\d+_ns$} $figure] ? "fire" : "hold"}
}

# three cores through both benches, and with mismatch at the typical corner
proc ::belstack::study::extracted {sizing spec corepath samples folder} {
    variable variants
    set core [core $corepath [dict get $sizing depth]]
    set caps [wellcaps $core $sizing [overlap [techfile [dict get $sizing kit]]]]
    set schematic [::belstack::netlist::text $sizing]
    set sized [dict create schematic $sizing \
        extracted [dict replace $sizing netlist [swap $schematic $core]] \
        once [dict replace $sizing netlist [swap $schematic [once $core $caps]]]]
    set card [::belstack::benches::card [dict get $sizing kit]]
    set typical [::belstack::size::typical $spec]
    set jobs {}
    set keys {}
    foreach variant $variants {
        foreach corner [dict get $spec corners] {
            foreach bench {hold fire} {
                lappend jobs [list $variant/${bench}_[dict get $corner name] \
                    [::belstack::confirm::deck [dict get $sized $variant] $bench $corner $card]]
                lappend keys [list $variant [dict get $corner name] $bench]
            }
        }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [list $variant/montecarlo/hold_[dict get $typical name]_$seed \
                [::belstack::confirm::deck [dict get $sized $variant] hold $typical $card $seed]]
            lappend keys [list $variant [dict get $typical name]_seed$seed hold]
        }
    }
    set results {}
    foreach key $keys outcome [launch $jobs $folder] {
        dict set results {*}$key $outcome
    }
    list $results $caps [dict get $typical name]
}

# a line for each corner and figure with a column for each variant, and the notes of runs that stopped
proc ::belstack::study::table {spec results variants figures} {
    set lines {}
    set notes {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set columns {}
        foreach variant $variants {
            lassign [cells [dict get $results $variant $name] "$variant $name"] values more
            lappend columns $values
            lappend notes {*}$more
        }
        foreach figure $figures {
            lappend lines [join [list $name $figure {*}[lmap values $columns {cell $values $figure [bench_of $figure]}]] \t]
        }
    }
    list $lines $notes
}

proc ::belstack::study::write_extracted {sizing spec results caps typical samples corepath path command} {
    variable variants
    variable extracted_figures
    lassign [table $spec $results $variants $extracted_figures] lines notes
    set spreads {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set row [list ${typical}_seed$seed spread_v]
        foreach variant $variants {
            lassign [cells [dict get $results $variant ${typical}_seed$seed] "$variant $typical seed $seed"] values more
            lappend notes {*}$more
            set value [cell $values spread_v hold]
            lappend row $value
            dict lappend spreads $variant $value
        }
        lappend lines [join $row \t]
    }
    set summary {}
    foreach variant $variants {
        set values [dict get $spreads $variant]
        set ran [lsearch -all -inline -not -exact $values stopped]
        if {[llength $ran] < [llength $values]} {
            foreach key {mean sigma mean_plus_3sigma} { dict lappend summary $key "stopped_[expr {[llength $values] - [llength $ran]}]_of_$samples" }
            continue
        }
        lassign [::belstack::clamp::statistics $ran] mean sigma
        dict lappend summary mean [format %.5g $mean]
        dict lappend summary sigma [format %.5g $sigma]
        dict lappend summary mean_plus_3sigma [format %.5g [expr {$mean + 3 * $sigma}]]
    }
    dict for {key values} $summary {
        lappend lines [join [list ${typical}_${samples}_seeds spread_v_$key {*}$values] \t]
    }

    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# extracted core of [dict get $sizing block] beside its schematic: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# hold and fire benches at every corner with the pw2dn junctions; schematic is the block as netlisted, extracted the same block"
    puts $f "# with its stack_core subcircuit taken from $corepath, once that core with each p-well's overlap of the deep n-well"
    puts $f "# taken out of its capacitor to hv, so that the pw2dn diodes count the junction once"
    puts $f "# p-well capacitors: those between hv and a body net of the core's nfets; the overlap is the drawn p-well area times"
    puts $f "# Magic's pwell-on-dnwell overlap, and the rest of each capacitor is wiring over the n-well, kept in once"
    dict for {net cap} $caps {
        lassign $cap names farads share
        puts $f [format "#   %s from %s to hv: %.4g fF, of which %.4g fF p-well overlap" [join $names +] $net [expr {$farads * 1e15}] [expr {$share * 1e15}]]
    }
    puts $f "# ${typical}_seed rows: the hold bench at $typical with the kit's mismatch, one run a seed; the last rows give the mean, the"
    puts $f "# sample sigma and the mean plus three sigma of spread_v over the $samples seeds"
    foreach note $notes { puts $f "# $note" }
    puts $f [join [list case figure {*}$variants] \t]
    foreach line $lines { puts $f $line }
    close $f
    file rename -force $path.new $path
    return $path
}

namespace eval ::belstack::study {
    # supply ramps from 0 V, and the settling after each in re-arm times
    variable ramps {1e-6 1e-5 1e-3}
    variable settle_rearms 3
    # the state that the extracted core reached with the old supply diode
    variable low_out 1.1
}

# error lines and figures
proc ::belstack::study::echoes {figures checks} {
    set lines {}
    set flags {}
    foreach {flag message} $checks {
        lappend lines "if $flag > 0" "  echo \"error: $message\"" "end"
        lappend flags $flag
    }
    if {[llength $flags]} { lappend lines "if [join $flags +] eq 0" }
    foreach figure $figures { lappend lines "echo \"$figure = \$&$figure\"" }
    if {[llength $flags]} { lappend lines "end" }
    return $lines
}

# block with the trigger low
proc ::belstack::study::powerup_head {sizing corner card title supply start} {
    set parameters [dict create cload [dict get $sizing load] vhv [dict get $sizing hv]]
    set lines [list "$title: written by belstack study (belstack/study.tcl); do not edit"]
    lappend lines {*}[split [string trimright [::belstack::kit::header [dict get $sizing kit] $corner $parameters] \n] \n]
    lappend lines {*}[split [string trimright [::belstack::confirm::block $sizing] \n] \n]
    set block [dict get $sizing block]
    lappend lines "xdut hv out vdd 0 fire $block" "vhv hv 0 $supply" "vdd vdd 0 {vdd}" "vfire fire 0 0" "cload out 0 {cload}"
    # the first operating point by gmin stepping: Newton's own iteration from every node at 0 V found the
    # second root of the kit's res_xhigh_po at ff_cold (tests/cases/powerup_ff_cold_op.sp)
    lappend lines ".option method=gear noopiter"
    lappend lines {*}[::belstack::benches::junctions $sizing]
    if {$start ne ""} { lappend lines $start }
    lappend lines {*}[split [string trimright $card] \n]
    return $lines
}

# inner nodes by column
proc ::belstack::study::inner {depth} {
    set nodes [list out v(out)]
    for {set i 1} {$i < $depth} {incr i} { lappend nodes d$i v(xdut.d$i) }
    for {set i 2} {$i <= $depth} {incr i} { lappend nodes g$i v(xdut.g$i) }
    return $nodes
}

# operating point starts
proc ::belstack::study::start {sizing which kind} {
    variable low_out
    if {$which eq "taps"} {
        set line [::belstack::benches::nodesets $sizing]
        return [expr {$kind eq "ic" ? [string map {.nodeset .ic} $line] : $line}]
    }
    set values [list "v(out)=$low_out"]
    for {set i 1} {$i < [dict get $sizing depth]} {incr i} { lappend values "v(xdut.d$i)=0" }
    return ".$kind [join $values]"
}

# supply ramp from 0 V
proc ::belstack::study::ramp_deck {sizing corner card ramp settle} {
    set depth [dict get $sizing depth]
    set step $::belstack::benches::step
    set stop [expr {$ramp + $settle}]
    set at(ramp) [::belstack::benches::number $ramp]
    # the end is sampled a step early, because the run can end a rounding error short of it
    set at(end) [::belstack::benches::number [expr {$stop - $step}]]
    set lines [powerup_head $sizing $corner $card "power-up bench of [dict get $sizing block], hv from 0 V in [format %g $ramp] s" \
        "pwl(0 0 $at(ramp) {vhv})" ""]
    lappend lines ".control" "tran 1n [::belstack::benches::number $stop] 0 [::belstack::benches::number $step]"
    lappend lines {*}[::belstack::benches::finished $stop]
    lappend lines {*}[::belstack::benches::stress $depth 1]
    lappend lines "meas tran stressramp max stress from=0 to=$at(ramp)" "let stress_ramp_v = stressramp"
    lappend lines "meas tran stresssettle max stress from=$at(ramp) to=$at(end)" "let stress_settle_v = stresssettle"
    set figures {}
    foreach {when suffix} {ramp _ramp end ""} {
        foreach {name node} [inner $depth] {
            lappend lines "meas tran level_$name$suffix find $node at=$at($when)" "let $name${suffix}_v = level_$name$suffix"
            lappend figures $name${suffix}_v
        }
    }
    lappend figures stress_ramp_v stress_settle_v
    lassign [::belstack::benches::range $depth] checks outside
    lappend lines {*}$checks
    lappend lines {*}[echoes $figures [list short "the transient stopped before its end" {*}$outside]]
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# operating point at the full supply
proc ::belstack::study::op_deck {sizing corner card which} {
    set depth [dict get $sizing depth]
    set lines [powerup_head $sizing $corner $card "operating point of [dict get $sizing block] from the $which start" \
        "{vhv}" [start $sizing $which nodeset]]
    lappend lines ".control" "op"
    lappend lines {*}[::belstack::benches::stress $depth 1]
    set figures {}
    foreach {name node} [inner $depth] {
        lappend lines "let ${name}_v = $node"
        lappend figures ${name}_v
    }
    lappend lines "let stress_v = stress" "let leakage_ua = -i(vhv)*1e6"
    lappend figures stress_v leakage_ua
    lassign [::belstack::benches::range $depth op] checks outside
    lappend lines {*}$checks
    lappend lines {*}[echoes $figures $outside]
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# release from the low state
proc ::belstack::study::low_deck {sizing corner card settle} {
    set depth [dict get $sizing depth]
    set step $::belstack::benches::step
    set at(end) [::belstack::benches::number [expr {$settle - $step}]]
    set lines [powerup_head $sizing $corner $card "[dict get $sizing block] released from out at $::belstack::study::low_out V with the drains low" \
        "{vhv}" [start $sizing low ic]]
    # the initial operating point holds the .ic nodes and solves the rest around them; uic instead
    # starts every other node at 0 V, and the inconsistent charge threw out above 5.9 V in a probe
    lappend lines ".control" "tran 1n [::belstack::benches::number $settle] 0 [::belstack::benches::number $step]"
    lappend lines {*}[::belstack::benches::finished $settle]
    lappend lines {*}[::belstack::benches::stress $depth 1]
    lappend lines "meas tran stresssettle max stress from=0 to=$at(end)" "let stress_v = stresssettle"
    set figures {}
    foreach {name node} [inner $depth] {
        lappend lines "meas tran level_$name find $node at=$at(end)" "let ${name}_v = level_$name"
        lappend figures ${name}_v
    }
    lappend figures stress_v
    lassign [::belstack::benches::range $depth] checks outside
    lappend lines {*}$checks
    lappend lines {*}[echoes $figures [list short "the transient stopped before its end" {*}$outside]]
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the sizing with an extracted core or block in place of the schematic's
proc ::belstack::study::extraction {sizing what path} {
    switch $what {
        core {
            set core [core $path [dict get $sizing depth]]
            return [dict replace $sizing netlist [swap [::belstack::netlist::text $sizing] $core]]
        }
        block {
            set block [subcircuit $path [dict get $sizing block] {hv out vdd vss fire} block]
            return [dict replace $sizing netlist $block\n]
        }
        default { error "study: '$what' is neither core nor block" }
    }
}

# power-up runs on the extracted core or block
proc ::belstack::study::powerup {sizing spec what path folder} {
    variable ramps
    variable settle_rearms
    set extracted [extraction $sizing $what $path]
    set settle [expr {$settle_rearms * [dict get $sizing rearm simulated]}]
    set card [::belstack::benches::card [dict get $sizing kit]]
    set jobs {}
    set keys {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        foreach ramp $ramps {
            set run ramp_[format %g [expr {$ramp * 1e6}]]us
            lappend jobs [list ${run}_$name [ramp_deck $extracted $corner $card $ramp $settle]]
            lappend keys [list $name $run]
        }
        foreach which {taps low} {
            lappend jobs [list op_${which}_$name [op_deck $extracted $corner $card $which]]
            lappend keys [list $name op_$which]
        }
        lappend jobs [list release_low_$name [low_deck $extracted $corner $card $settle]]
        lappend keys [list $name release_low]
    }
    set results {}
    foreach key $keys outcome [launch $jobs $folder] {
        dict set results {*}$key $outcome
    }
    list $results $settle
}

# within the re-arm bands of a reference
proc ::belstack::study::settled {levels reference depth hv} {
    foreach {name node} [inner $depth] {
        if {![string match {[od]*} $name]} continue
        foreach value [list [dict get $levels $name] [dict get $reference $name]] {
            if {![string is double -strict $value]} { error "study: $name is '$value', not a level" }
        }
        set band [expr {$name eq "out" ? $::belstack::benches::band : $::belstack::benches::drain_band * $hv}]
        if {abs([dict get $levels $name] - [dict get $reference $name]) > $band} { return no }
    }
    return yes
}

proc ::belstack::study::write_powerup {sizing spec results settle what netlist path command} {
    variable ramps
    set depth [dict get $sizing depth]
    set hv [dict get $sizing hv]
    set names [dict keys [inner $depth]]
    set lines {}
    set notes {}
    set away {}
    set least {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set runs [dict get $results $name]
        set reference {}
        lassign [dict get $runs op_taps] state figures
        if {$state eq "ran"} {
            foreach level $names { dict set reference $level [dict get $figures ${level}_v] }
        }
        dict for {run outcome} $runs {
            lassign $outcome state figures
            set at [expr {[string match ramp_* $run] ? {ramp_end settled} : [string match op_* $run] ? "op" : "settled"}]
            if {$state eq "stopped"} {
                lappend notes "stopped: $name $run: $figures"
                foreach when $at { lappend lines [join [list $name $run $when {*}[lrepeat [expr {[llength $names] + 3}] stopped]] \t] }
                if {$run ne "op_taps"} { lappend away "$name $run stopped" }
                continue
            }
            foreach when $at {
                set suffix [expr {$when eq "ramp_end" ? "_ramp" : ""}]
                set levels {}
                foreach level $names { dict set levels $level [dict get $figures ${level}${suffix}_v] }
                set stress [dict get $figures [expr {$when eq "ramp_end" ? "stress_ramp_v" : [string match ramp_* $run] ? "stress_settle_v" : "stress_v"}]]
                set leakage [expr {[dict exists $figures leakage_ua] ? [format %.5g [dict get $figures leakage_ua]] : "-"}]
                set match [expr {[dict size $reference] ? [settled $levels $reference $depth $hv] : "-"}]
                if {$when ne "ramp_end" && $run ne "op_taps"} {
                    dict set least "$name $run" [dict get $levels out]
                    if {$match ne "yes"} { lappend away "$name $run ($match)" }
                }
                lappend lines [join [list $name $run $when {*}[lmap level $names {format %.5g [dict get $levels $level]}] \
                    [format %.5g $stress] $leakage $match] \t]
            }
        }
    }

    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# power-up of [dict get $sizing block] on its extracted $what: written by belstack study (belstack/study.tcl) with $command; do not edit"
    if {$what eq "core"} {
        puts $f "# the block with stack_core from $netlist and the pw2dn junctions, the trigger low and vdd on from the start"
    } else {
        puts $f "# the block from $netlist with the pw2dn junctions, the trigger low and vdd on from the start"
    }
    puts $f "# ramp_N rows: hv from 0 V to [format %g $hv] V in N, levels at the ramp's end (stress over the ramp) and after a further\
[format %.4g [expr {$settle * 1e6}]] us, [format %g $::belstack::study::settle_rearms] sized re-arm times (stress over that wait)"
    puts $f "# op_taps and op_low: operating points at [format %g $hv] V from the divider's taps (out at hv) and from out at\
$::belstack::study::low_out V with every drain at 0 V"
    puts $f "# release_low: hv at [format %g $hv] V, out held at $::belstack::study::low_out V and every drain at 0 V for the initial operating point, then released;\
levels after [format %.4g [expr {$settle * 1e6}]] us (stress over the run)"
    puts $f "# stress counts |Vds|, |Vgs| and |Vgd| of every stacked device as the hold bench does; op_match is yes where out is within\
[format %g $::belstack::benches::band] V and every drain within [format %g [expr {100 * $::belstack::benches::drain_band}]] percent of hv of the operating point from the taps"
    if {[dict size $least]} {
        lassign [::belstack::size::worst min $least] value where
        puts $f [format "# least out after settling or at an operating point: %.5g V (%s)" $value $where]
    }
    puts $f "# runs that end away from the operating point from the taps: [expr {[llength $away] ? [join $away {, }] : "none"}]"
    foreach note $notes { puts $f "# $note" }
    puts $f [join [list corner run at {*}[lmap level $names {string cat $level _v}] stress_v leakage_ua op_match] \t]
    foreach line $lines { puts $f $line }
    close $f
    file rename -force $path.new $path
    return [list $path $away]
}

namespace eval ::belstack::study {
    variable processes {tt ss ff sf fs}
    # benches of the block that no study runs; their rows are named apart
    variable elsewhere {cycle offset jitter}
}

# rows of the block on the benches that no study runs
proc ::belstack::study::unjudged {spec} {
    variable elsewhere
    set names {}
    foreach row [::belstack::limits::rows [dict get $spec limits]] {
        if {[dict exists $row cell] && [dict get $row cell] ne [dict get $spec block]} continue
        if {[dict exists $row figure] && [regexp {^(\w+)\.} [dict get $row figure] -> bench] && $bench in $elsewhere} {
            lappend names [dict get $row name]
        }
    }
    return $names
}

# crossings of the spec's ranges
proc ::belstack::study::crossings {spec} {
    variable processes
    set corners [dict get $spec corners]
    set temps [lmap corner $corners {dict get $corner temp}]
    set pairs {}
    foreach corner $corners {
        set pair [list [dict get $corner res] [dict get $corner cap]]
        if {$pair ne {typical typical} && $pair ni $pairs} { lappend pairs $pair }
    }
    if {![llength $pairs]} { error "study: no corner of the spec sets its passives off typical" }
    set crossings {}
    foreach process $processes {
        foreach pair $pairs {
            lassign $pair res cap
            foreach vdd [list [dict get $spec vdd min] [dict get $spec vdd max]] {
                foreach temp [list [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]] {
                    set passives [expr {$res eq $cap ? $res : "res_${res}_cap_$cap"}]
                    set name [format %s_%gV_%gC_%s $process $vdd $temp $passives]
                    lappend crossings [dict create name $name process $process vdd [format %g $vdd] temp [format %g $temp] res $res cap $cap]
                }
            }
        }
    }
    return $crossings
}

# limits rows on the hold and fire figures
proc ::belstack::study::limits {spec} {
    variable elsewhere
    set rows {}
    foreach row [::belstack::limits::rows [dict get $spec limits]] {
        foreach key {name figure cell} {
            if {![dict exists $row $key]} { error "study: a row of [dict get $spec limits] has no $key" }
        }
        set name [dict get $row name]
        # a row over mismatch samples is a statistic of many runs
        if {[dict get $row cell] ne [dict get $spec block] || [dict exists $row samples]} continue
        if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
            error "study: the row $name reads [dict get $row figure], not a bench's figure"
        }
        if {$bench in $elsewhere} continue
        if {$bench ni {hold fire}} {
            error "study: the row $name reads [dict get $row figure], not a figure of the hold or fire bench"
        }
        if {$bench eq "fire" && $figure eq "stress_v"} { set figure stress_fire_v }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {[string tolower $unit] ne [lindex [split $figure _] end]} {
            error "study: the row $name is in '$unit', which $figure is not"
        }
        set temps {}
        if {[dict exists $row corners]} {
            foreach named [dict get $row corners] {
                lappend temps [format %g [dict get [::belstack::size::corner $spec $named] temp]]
            }
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set found 0
        foreach sense {max min} {
            if {![dict exists $row $sense]} continue
            set limit [dict get $row $sense]
            if {![::belstack::units::number $limit]} { error "study: the row $name has the $sense '$limit', not a number" }
            lappend rows [list $name $figure $sense $limit [lsort -unique $temps] $stretch]
            incr found
        }
        if {!$found} { error "study: the row $name has no limit" }
    }
    if {![llength $rows]} { error "study: [dict get $spec limits] has no row on the hold or fire bench of [dict get $spec block]" }
    return $rows
}

# rows missed at one crossing
proc ::belstack::study::missed {rows crossing values} {
    set gating {}
    set stretched {}
    foreach row $rows {
        lassign $row name figure sense limit temps stretch
        if {[llength $temps] && [format %g [dict get $crossing temp]] ni $temps} continue
        if {![dict exists $values $figure]} {
            if {[dict exists $values stopped [bench_of $figure]]} continue
            error "study: [dict get $crossing name] has no $figure"
        }
        set value [dict get $values $figure]
        if {![::belstack::units::number $value]} { error "study: $figure at [dict get $crossing name] is '$value', not a number" }
        if {$sense eq "max" ? $value > $limit : $value < $limit} {
            if {$stretch} { lappend stretched $name } else { lappend gating $name }
        }
    }
    list $gating $stretched
}

# worst crossing of each row
proc ::belstack::study::worst_rows {rows crossings results} {
    set worst {}
    foreach row $rows {
        lassign $row name figure sense limit temps stretch
        set values {}
        foreach crossing $crossings {
            if {[llength $temps] && [format %g [dict get $crossing temp]] ni $temps} continue
            set values_at [dict get $results [dict get $crossing name]]
            if {![dict exists $values_at $figure]} continue
            dict set values [dict get $crossing name] [dict get $values_at $figure]
        }
        if {![dict size $values]} {
            lappend worst [list $name $figure $sense $limit "" "" 0]
            continue
        }
        lassign [::belstack::size::worst $sense $values] value at
        set count 0
        dict for {where figure_value} $values {
            if {$sense eq "max" ? $figure_value > $limit : $figure_value < $limit} { incr count }
        }
        lappend worst [list $name $figure $sense $limit $value $at $count]
    }
    return $worst
}

# both benches at every crossing
proc ::belstack::study::cross {sizing spec folder} {
    set card [::belstack::benches::card [dict get $sizing kit]]
    set crossings [crossings $spec]
    set jobs {}
    set keys {}
    foreach crossing $crossings {
        foreach bench {hold fire} {
            lappend jobs [list ${bench}_[dict get $crossing name] [::belstack::confirm::deck $sizing $bench $crossing $card]]
            lappend keys [list [dict get $crossing name] $bench]
        }
    }
    set results {}
    foreach key $keys outcome [launch $jobs $folder] {
        dict set results {*}$key $outcome
    }
    list $crossings $results
}

proc ::belstack::study::write_crossings {sizing spec crossings results on path command} {
    set rows [limits $spec]
    set card [::belstack::benches::card [dict get $sizing kit]]
    set names {}
    foreach bench {hold fire} {
        foreach name [::belstack::confirm::names [::belstack::benches::$bench $sizing $card]] {
            lappend names [expr {$bench eq "fire" && $name eq "stress_v" ? "stress_fire_v" : $name}]
        }
    }
    set lines {}
    set notes {}
    set values {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        lassign [cells [dict get $results $name] $name] figures more
        lappend notes {*}$more
        dict set values $name [dict filter $figures script {key value} {string is double -strict $value}]
        lassign [missed $rows $crossing $figures] gating stretched
        if {[dict exists $figures stopped]} { lappend gating {*}[lmap bench [dict keys [dict get $figures stopped]] {string cat stopped_ $bench}] }
        set fields [list $name [dict get $crossing process] [dict get $crossing vdd] [dict get $crossing temp] [dict get $crossing res]]
        lappend fields [expr {[llength $gating] ? [join $gating ,] : "-"}] [expr {[llength $stretched] ? [join $stretched ,] : "-"}]
        foreach figure $names { lappend fields [cell $figures $figure [bench_of $figure]] }
        lappend lines [join $fields \t]
    }
    set worst [worst_rows $rows $crossings $values]
    set summary {}
    foreach entry $worst {
        lassign $entry row figure sense limit value at count
        set bound [expr {$sense eq "max" ? "at most" : "at least"}]
        set kind [expr {[lindex [lsearch -inline -index 0 $rows $row] 5] ? "stretch row" : "row"}]
        if {$value eq ""} {
            lappend summary "$kind $row ($figure $bound $limit): no crossing ran"
        } else {
            lappend summary [format "%s %s (%s %s %s): worst %.5g at %s, missed at %d crossings" $kind $row $figure $bound $limit $value $at $count]
        }
    }

    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# crossings of the ranges of [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# hold and fire benches on $on with the pw2dn junctions at every crossing of process, the passives' pairs of the"
    puts $f "# corners, vdd [dict get $spec vdd min] and [dict get $spec vdd max] V and the corners' coldest and hottest temperatures"
    puts $f "# misses names the rows of [dict get $spec limits] that a crossing misses, or a bench that stopped, and stretch the stretch rows;"
    puts $f "# a row given at named corners is judged at their temperatures"
    set others [unjudged $spec]
    if {[llength $others]} { puts $f "# not judged here, since their benches are not run: [join $others {, }]" }
    foreach line $summary { puts $f "# $line" }
    foreach note $notes { puts $f "# $note" }
    puts $f [join [list crossing process vdd temp passives misses stretch {*}$names] \t]
    foreach line $lines { puts $f $line }
    close $f
    file rename -force $path.new $path
    return [list $path $summary $notes]
}

# the hold bench on the extracted block, with the benches' p-well junctions and without them
proc ::belstack::study::junctions {sizing spec blockpath folder} {
    variable junction_figures
    set block [subcircuit $blockpath [dict get $sizing block] {hv out vdd vss fire} block]
    set extracted [dict replace $sizing netlist $block\n]
    set card [::belstack::benches::card [dict get $sizing kit]]
    set jobs {}
    set keys {}
    foreach corner [dict get $spec corners] {
        set deck [::belstack::confirm::deck $extracted hold $corner $card]
        lappend jobs [list with/hold_[dict get $corner name] $deck] [list without/hold_[dict get $corner name] [bare $deck]]
        lappend keys [list with [dict get $corner name]] [list without [dict get $corner name]]
    }
    set results {}
    foreach key $keys outcome [launch $jobs $folder] {
        dict set results {*}$key hold $outcome
    }
    return $results
}

# a deck with its p-well junction diodes taken out
proc ::belstack::study::bare {deck} {
    set lines {}
    set taken 0
    foreach line [split $deck \n] {
        if {[regexp {^d(pw|sw)\d+ } $line]} {
            incr taken
            continue
        }
        lappend lines $line
    }
    if {!$taken} { error "study: the deck has no p-well junction diodes to take out" }
    join $lines \n
}

namespace eval ::belstack::study {
    variable junction_figures {stress_rise_v stress_fall_v stress_v spread_v held_v armed_v}
}

proc ::belstack::study::write_junctions {sizing spec results blockpath path command} {
    variable junction_figures
    lassign [table $spec $results {with without} $junction_figures] lines notes
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# p-well junctions on the extracted [dict get $sizing block]: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# the hold bench at every corner on the block extracted from its layout ($blockpath), with the pw2dn diodes"
    puts $f "# that the benches add at the layout's p-well areas and perimeters, and the same deck without them, where"
    puts $f "# each p-well's junction is only the extraction's linear overlap capacitor to hv"
    foreach note $notes { puts $f "# $note" }
    puts $f [join {case figure with without} \t]
    foreach line $lines { puts $f $line }
    close $f
    file rename -force $path.new $path
    return $path
}

namespace eval ::belstack::study {
    # turn-on capacitor factors, as drawn; a factor above 1 is a whole number of copies
    variable cap_factors {0.1 0.2 0.5 1 2 5 10 20 50 100 200 500 1000}
    variable cap_figures {stress_v spread_v spread_armed_v stress_rearm_v stress_fall_v stress_rise_v armed_v}
}

# the turn-on capacitor of one upper gate drawn at a factor of its size, as the divider capacitor faults
# draw it: above 1 as that many copies of its MIM in parallel, because the kit's generator draws no side
# above 30 um, and below 1 as one MIM of its side times the factor's root, up to the grid
proc ::belstack::study::misdrawn {sizing gate factor} {
    lassign [cap_units $sizing $gate $factor] units side
    if {$factor < 1} {
        dict set sizing turn_on sides [lreplace [dict get $sizing turn_on sides] $gate-2 $gate-2 $side]
    } elseif {$factor > 1} {
        set lines {}
        set found 0
        foreach line [split [::belstack::netlist::text $sizing] \n] {
            lappend lines $line
            if {[string match "xct$gate g$gate g1 *" $line]} {
                incr found
                for {set copy 2} {$copy <= $units} {incr copy} {
                    lappend lines [::belstack::netlist::mim xct${gate}_$copy g$gate g1 $side]
                }
            }
        }
        if {$found != 1} { error "study: the schematic has $found turn-on capacitors on g$gate, not one" }
        dict set sizing netlist [join $lines \n]
    }
    return $sizing
}

# copies and side of a mis-drawn turn-on capacitor
proc ::belstack::study::cap_units {sizing gate factor} {
    set depth [dict get $sizing depth]
    if {![string is integer -strict $gate] || $gate < 2 || $gate > $depth} { error "study: g$gate has no turn-on capacitor" }
    if {![::belstack::units::number $factor] || $factor <= 0} { error "study: the factor '$factor' is not a positive number" }
    if {$factor > 1 && $factor != round($factor)} { error "study: the factor $factor is above 1 and not a whole number of copies" }
    set side [lindex [dict get $sizing turn_on sides] $gate-2]
    if {$factor < 1} { return [list 1 [::belstack::size::up [expr {$side * sqrt($factor)}] $::belstack::layout::grid]] }
    list [expr {int(round($factor))}] $side
}

# hold bench at every corner with one turn-on capacitor mis-drawn at a time
proc ::belstack::study::caps {sizing spec folder} {
    variable cap_factors
    set card [::belstack::benches::card [dict get $sizing kit]]
    set cases [list [list 0 1]]
    for {set gate 2} {$gate <= [dict get $sizing depth]} {incr gate} {
        foreach factor $cap_factors {
            if {$factor != 1} { lappend cases [list $gate $factor] }
        }
    }
    set jobs {}
    set keys {}
    foreach case $cases {
        lassign $case gate factor
        set drawn [expr {$gate ? [misdrawn $sizing $gate $factor] : $sizing}]
        set name [expr {$gate ? "g${gate}_x$factor" : "sized"}]
        foreach corner [dict get $spec corners] {
            lappend jobs [list $name/hold_[dict get $corner name] [::belstack::confirm::deck $drawn hold $corner $card]]
            lappend keys [list $gate $factor [dict get $corner name]]
        }
    }
    set results {}
    foreach key $keys outcome [launch $jobs $folder] {
        dict set results $key $outcome
    }
    return $results
}

# a row over mismatch seeds at the factor that misses it nominally and the factor below, for each capacitor;
# a dict of {gate factor corner} to the seeds' outcomes
proc ::belstack::study::cap_samples {sizing spec results folder} {
    variable cap_factors
    set card [::belstack::benches::card [dict get $sizing kit]]
    set jobs {}
    set keys {}
    foreach row [vds_rows $spec] {
        lassign $row name figure limit corners stretch samples
        if {!$samples} continue
        for {set gate 2} {$gate <= [dict get $sizing depth]} {incr gate} {
            set above [lindex [nearest $results $gate $figure max $limit $corners] 0]
            if {![llength $above]} continue
            set index [lsearch -exact -real $cap_factors [lindex $above 0]]
            foreach factor [lsort -unique -real [list [lindex $above 0] [lindex $cap_factors $index-1]]] {
                if {$factor <= 1} continue
                set drawn [misdrawn $sizing $gate $factor]
                foreach corner [dict get $spec corners] {
                    if {[dict get $corner name] ni $corners || [dict exists $keys [list $gate $factor [dict get $corner name]]]} continue
                    dict set keys [list $gate $factor [dict get $corner name]] {}
                    for {set seed 1} {$seed <= $samples} {incr seed} {
                        lappend jobs [list g${gate}_x$factor/hold_[dict get $corner name]_$seed [::belstack::confirm::deck $drawn hold $corner $card $seed]]
                        dict lappend keys [list $gate $factor [dict get $corner name]] $seed
                    }
                }
            }
        }
    }
    if {![llength $jobs]} { return {} }
    set outcomes [launch $jobs $folder]
    set mc {}
    set index 0
    dict for {key seeds} $keys {
        foreach seed $seeds {
            dict set mc $key $seed [lindex $outcomes $index]
            incr index
        }
    }
    return $mc
}

# mean, sigma and mean plus three sigma of a figure over the seeds that ran, and the count that stopped
proc ::belstack::study::seeded {outcomes figure} {
    set values {}
    set stopped 0
    dict for {seed outcome} $outcomes {
        lassign $outcome state result
        if {$state eq "stopped"} { incr stopped; continue }
        if {$state ne "ran" || ![dict exists $result $figure]} { error "study: seed $seed has no $figure" }
        lappend values [dict get $result $figure]
    }
    if {[llength $values] < 2} { error "study: [llength $values] of [dict size $outcomes] seeds ran, too few for a statistic" }
    lassign [::belstack::clamp::statistics $values] mean sigma
    list $mean $sigma [expr {$mean + 3 * $sigma}] $stopped
}

# factors nearest 1 on either side at which a figure passes its limit at one of the corners (every corner
# when none are named), as {above below}, each {factor value corner} at that factor's worst corner or
# empty; a stopped run decides nothing
proc ::belstack::study::nearest {results gate figure sense limit corners} {
    if {$sense ni {max min}} { error "study: sense must be max or min, not $sense" }
    set failing {above {} below {}}
    dict for {key outcome} $results {
        lassign $key case factor corner
        if {$case != $gate || $factor == 1 || ([llength $corners] && $corner ni $corners)} continue
        lassign $outcome state values
        if {$state eq "stopped"} continue
        if {$state ne "ran"} { error "study: g$gate at $factor times, $corner: '$state' is not a run's outcome" }
        if {![dict exists $values $figure]} { error "study: g$gate at $factor times, $corner: no $figure" }
        set value [dict get $values $figure]
        if {![::belstack::units::number $value]} { error "study: g$gate at $factor times, $corner: $figure is '$value', not a number" }
        if {$sense eq "max" ? $value <= $limit : $value >= $limit} continue
        dict set failing [expr {$factor > 1 ? "above" : "below"}] $factor $corner $value
    }
    set chosen {}
    foreach side {above below} {
        set factors [lsort -real [dict keys [dict get $failing $side]]]
        if {![llength $factors]} {
            lappend chosen {}
            continue
        }
        set factor [expr {$side eq "above" ? [lindex $factors 0] : [lindex $factors end]}]
        lassign [::belstack::size::worst $sense [dict get $failing $side $factor]] value corner
        lappend chosen [list $factor $value $corner]
    }
    return $chosen
}

# rows of the block on the held Vds figures, as {name figure limit corners stretch samples}; a row over
# mismatch samples is judged at the typical corners, on mean plus three sigma
proc ::belstack::study::vds_rows {spec} {
    set rows {}
    foreach row [::belstack::limits::rows [dict get $spec limits]] {
        foreach key {name figure cell} {
            if {![dict exists $row $key]} { error "study: a row of [dict get $spec limits] has no $key" }
        }
        if {[dict get $row cell] ne [dict get $spec block] || [dict get $row figure] ni {hold.stress_v hold.spread_v}} continue
        set name [dict get $row name]
        if {![dict exists $row max] || ![::belstack::units::number [dict get $row max]]} { error "study: the row $name has no max" }
        set corners {}
        set samples 0
        if {[dict exists $row samples]} {
            set samples [dict get $row samples]
            if {![string is integer -strict $samples] || $samples < 2} { error "study: the row $name has '$samples' samples, not a count of at least 2" }
            set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every sample"}]
            if {$statistic ne "3sigma"} { error "study: the row $name takes $statistic, where the sweep computes mean plus three sigma" }
            foreach corner [dict get $spec corners] {
                if {[dict get $corner process] eq "tt"} { lappend corners [dict get $corner name] }
            }
        } elseif {[dict exists $row corners]} {
            set corners [dict get $row corners]
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        lappend rows [list $name [lindex [split [dict get $row figure] .] 1] [dict get $row max] $corners $stretch $samples]
    }
    if {![llength $rows]} { error "study: [dict get $spec limits] has no row on hold.stress_v or hold.spread_v of [dict get $spec block]" }
    return $rows
}

# notes of {note case corner}, a line for each note with its cases and their corners
proc ::belstack::study::grouped {notes named} {
    set by {}
    foreach entry $notes {
        lassign $entry note case corner
        set corners [expr {[dict exists $by $note $case] ? [dict get $by $note $case] : {}}]
        dict set by $note $case [linsert $corners end $corner]
    }
    set lines {}
    dict for {note cases} $by {
        set parts {}
        dict for {case corners} $cases {
            lappend parts [expr {[lsort $corners] eq [lsort $named] ? "$case at every corner" : "$case at [join $corners {, }]"}]
        }
        lappend lines "$note ([join $parts {; }])"
    }
    return $lines
}

proc ::belstack::study::write_caps {sizing spec results mc path command} {
    variable cap_factors
    variable cap_figures
    set depth [dict get $sizing depth]
    set typical [::belstack::size::typical $spec]
    set rows [vds_rows $spec]

    # the deciding factors, nominal and over the samples
    set summary {}
    foreach row $rows {
        lassign $row name figure limit corners stretch samples
        set where [expr {[llength $corners] ? "at [join $corners {, }]" : "at any corner"}]
        set parts {}
        for {set gate 2} {$gate <= $depth} {incr gate} {
            lassign [nearest $results $gate $figure max $limit $corners] above below
            set words {}
            foreach entry [list $above $below] direction {up down} {
                if {![llength $entry]} {
                    lappend words "none $direction"
                } else {
                    lassign $entry factor value corner
                    lappend words [format "from %g times %s (%.4g V at %s)" $factor $direction $value $corner]
                }
            }
            lappend parts "xct$gate [join $words {, }]"
        }
        set kind [expr {$stretch ? "stretch row" : "row"}]
        lappend summary "$kind $name ($figure at most $limit V $where, nominal run) missed: [join $parts {; }]"
        if {!$samples} continue
        set parts {}
        dict for {key outcomes} $mc {
            lassign $key gate factor corner
            if {$corner ni $corners} continue
            lassign [seeded $outcomes $figure] mean sigma plus stopped
            set verdict [expr {$plus > $limit ? "missed" : "met"}]
            set ran "[expr {[dict size $outcomes] - $stopped}] of [dict size $outcomes] seeds"
            lappend parts [format "xct%d at %g times at %s, %s: mean %.4g V, sigma %.4g V, mean plus 3 sigma %.4g V, %s" $gate $factor $corner $ran $mean $sigma $plus $verdict]
        }
        if {![llength $parts]} { set parts [list "no capacitor misses it nominally, so no samples were run"] }
        lappend summary "$kind $name over $samples mismatch seeds: [join $parts {; }]"
    }

    set lines {}
    set notes {}
    for {set gate 2} {$gate <= $depth} {incr gate} {
        foreach factor $cap_factors {
            lassign [cap_units $sizing $gate $factor] units side
            set farads [expr {$units * [::belstack::size::passive mim [dict get $sizing kit] $typical $side $side]}]
            foreach corner [dict get $spec corners] {
                set name [dict get $corner name]
                set key [expr {$factor == 1 ? [list 0 1 $name] : [list $gate $factor $name]}]
                if {![dict exists $results $key]} { error "study: no run of xct$gate at $factor times at $name" }
                set outcome [dict get $results $key]
                lassign [cells [dict create hold $outcome] "xct$gate x$factor $name"] values
                if {$factor != 1 || $gate == 2} {
                    lassign $outcome state result
                    set case [expr {$factor == 1 ? "sized" : "xct$gate x[format %g $factor]"}]
                    if {$state eq "stopped"} {
                        lappend notes [list "stopped: $result" $case $name]
                    } elseif {[dict exists $result errors]} {
                        dict for {figure message} [dict get $result errors] {
                            lappend notes [list "error: $figure: $message" $case $name]
                        }
                    }
                }
                set fields [list xct$gate g$gate [format %g $factor] $units [format %g $side] [format %.1f [expr {$farads * 1e15}]] $name]
                foreach figure $cap_figures { lappend fields [cell $values $figure hold] }
                lappend lines [join $fields \t]
            }
        }
    }
    set grouped [grouped $notes [lmap corner [dict get $spec corners] {dict get $corner name}]]

    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# turn-on capacitors of [dict get $sizing block] mis-drawn one at a time: written by belstack study (belstack/study.tcl) with $command; do not edit"
    puts $f "# the hold bench at every corner on the schematic with the pw2dn junctions, every other size as sized; a capacitor above 1 time"
    puts $f "# is that many copies (units) of its sized MIM in parallel, since the kit's generator draws no side above 30 um, and one below 1"
    puts $f "# time one MIM of its side times the factor's root, up to the 5 nm grid; cap_ff is the drawn capacitance at [dict get $typical name],"
    puts $f "# and the rows at 1 time are the one run of the sized block; a row over mismatch seeds is judged nominally first, and then over"
    puts $f "# its seeds at the least factor above 1 that misses it nominally and the factor below"
    foreach line $summary { puts $f "# $line" }
    foreach note $grouped { puts $f "# $note" }
    puts $f [join [list capacitor gate factor units side_um cap_ff corner {*}$cap_figures] \t]
    foreach line $lines { puts $f $line }
    close $f
    file rename -force $path.new $path
    list $path $summary $grouped
}
