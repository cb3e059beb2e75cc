# wiring capacitance of the stack's nodes, taken from the capacitance-only extraction of stack_core and
# given back to the sizing's fall relation per volt of hv and um of stack width
namespace eval ::belstack::wiring {
    # the committed wiring stands while the layout's is within this share of it: the width moves by a
    # finger with the wiring, which moves it by about 3 percent, so the two never settle on one file
    variable tolerance 0.05
}

# the stack's nodes as fractions of hv at the start of the fall: out at hv, each drain d_i at i/depth
proc ::belstack::wiring::swings {depth} {
    set swings [dict create out 1.0]
    for {set i 1} {$i < $depth} {incr i} { dict set swings d$i [expr {double($i) / $depth}] }
    return $swings
}

# capacitors of an extracted core by the pair of nets, less each p-well's overlap of the deep n-well,
# which the benches' pw2dn diodes carry; the pairs that touch a node of the stack, and the charge per
# volt of hv that the fall takes out of them, each node moving by its swing and every other net held
proc ::belstack::wiring::measure {core sizing overlap} {
    set depth [dict get $sizing depth]
    set core [::belstack::study::once $core [::belstack::study::wellcaps $core $sizing $overlap]]
    set swings [swings $depth]
    set pairs {}
    foreach line [split $core \n] {
        if {![string match -nocase c* $line]} continue
        lassign $line name one two farads
        set pair [lsort [list [::belstack::study::net $one] [::belstack::study::net $two]]]
        if {[lindex $pair 0] eq [lindex $pair 1]} continue
        if {![dict exists $swings [lindex $pair 0]] && ![dict exists $swings [lindex $pair 1]]} continue
        dict set pairs $pair [expr {([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0) + $farads}]
    }
    if {![dict size $pairs]} { error "wiring: the core has no capacitor on a node of the stack" }
    set charge 0.0
    dict for {pair farads} $pairs {
        lassign $pair one two
        set moved [expr {abs(([dict exists $swings $one] ? [dict get $swings $one] : 0.0) - ([dict exists $swings $two] ? [dict get $swings $two] : 0.0))}]
        set charge [expr {$charge + $farads * $moved}]
    }
    list $pairs $charge
}

proc ::belstack::wiring::write {sizing pairs charge corepath path command} {
    set w [dict get $sizing device w]
    file mkdir [file dirname $path]
    set f [open $path.new w]
    puts $f "# wiring of stack_core's stack nodes: written by belstack wiring (belstack/wiring.tcl) with $command; do not edit"
    puts $f "# capacitors of $corepath between net pairs that touch out or a drain, in F, the p-wells' overlap of the deep n-well"
    puts $f "# taken out; charge is the charge per volt of hv that the fall takes out of them, out moving by hv and d_i by i/depth of it"
    puts $f "# with the other nets held, divided by the stack width of [format %.4g $w] um"
    puts $f [join {net net farads} \t]
    foreach pair [lsort [dict keys $pairs]] {
        puts $f [join [list {*}$pair [format %.4g [dict get $pairs $pair]]] \t]
    }
    puts $f [join [list charge per_um [format %.4g [expr {$charge / $w}]]] \t]
    close $f
    file rename -force $path.new $path
    return $path
}

# the charge per volt and um of stack width from a written file
proc ::belstack::wiring::charge {path} {
    if {[catch {open $path} f]} { error "wiring: $path cannot be read" }
    set lines [split [read $f] \n]
    close $f
    set found {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != 3} { error "wiring: $path has the line '$line', not three fields" }
        if {$fields eq {net net farads}} continue
        if {![string is double -strict [lindex $fields 2]] || [lindex $fields 2] < 0} {
            error "wiring: $path has the line '$line', whose value is no capacitance"
        }
        if {[lrange $fields 0 1] eq {charge per_um}} { lappend found [lindex $fields 2] }
    }
    if {[llength $found] != 1} { error "wiring: $path has [llength $found] charge lines, not one" }
    expr {double([lindex $found 0])}
}

# the measured charge against the one that the sizing read: within TOLERANCE of it, or the reason
proc ::belstack::wiring::against {measured committed tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $committed] || $committed <= 0} {
        error "wiring: '$measured' against '$committed' is not a charge against a positive one"
    }
    set off [expr {abs($measured - $committed) / $committed}]
    if {$off > $tolerance} {
        return [format "the layout's wiring is %.4g F per volt and um, %.1f percent from the %.4g that the sizing read, more than %.0f percent" \
            $measured [expr {100 * $off}] $committed [expr {100 * $tolerance}]]
    }
    return ""
}
