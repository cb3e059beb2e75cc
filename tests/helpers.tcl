# tool run, status and output
proc belstack {args} {
    set status [catch {exec -ignorestderr -- tclsh [file join $::root bin belstack] {*}$args 2>@1} output]
    list $status $output
}

# fresh run folder
proc fresh {name} {
    set folder [file join [::tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# spec with changed limits
proc tightened {name args} {
    set out [fresh $name]
    set f [open signoff/stack_switch.limits.toml]
    set limits [read $f]
    close $f
    foreach {row old new} $args {
        set at [string first "name = \"$row\"" $limits]
        set end [string first "\n\n" $limits $at]
        set block [string range $limits $at $end]
        if {$at < 0 || [string first $old $block] < 0} { error "tightened: no '$old' in the row $row" }
        set limits [string replace $limits $at $end [string map [list $old $new] $block]]
    }
    set f [open [file join $out limits.toml] w]
    puts -nonewline $f $limits
    close $f
    set f [open [file join $out tight.spec] w]
    puts $f "block stack_switch\nkit sky130\nhv {5.0 V}\nload {1 pF}\nvdd {min {1.62 V} max {1.98 V}}"
    puts $f "corners {tt ss_hot ss_cold ff_hot ff_cold sf fs}\nlimits [file join $out limits.toml]"
    close $f
    return $out
}
