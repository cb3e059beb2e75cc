# equations on the spec
set sizing [::belstack::size::equations [::belstack::spec::read spec/stack_switch.spec] data/gmid]

namespace eval layouttest {
    # an extraction of four p-wells in Magic's .ext form, areas in (0.005 um)^2
    variable ext {timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 950000
node "d1" 0 0 8872 4506 m3 10015152 13316 0 0 0 0
node "d2" 0 0 9512 7202 m3 10015152 13316 0 0 0 0
node "d3" 0 0 10152 9898 m3 15272992 17896 0 0 0 0
node "hv" 0 0 1140 14540 m2 0 0 88991568 38992 0 0
substrate "vss" 0 0 400 400 m1 5413968 9308 0 0 0 0
}

    proc write {name text} {
        set path [file join [fresh $name] stack_core.ext]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }
}

# writer output
test layout-identical "the same sizing gives the same Magic Tcl and p-well report twice" -body {
    lassign [::belstack::layout::write $sizing [fresh layout_one]] one one_wells
    lassign [::belstack::layout::write $sizing [fresh layout_two]] two two_wells
    list [string equal [::tcltest::viewFile $one] [::tcltest::viewFile $two]] \
        [string equal [::tcltest::viewFile $one_wells] [::tcltest::viewFile $two_wells]] \
        [regexp -all -line {^draw::device } [::tcltest::viewFile $one]]
} -result {1 1 17}

test layout-labels "every port of stack_core is labelled once on metal" -body {
    set core [::belstack::layout::core $sizing]
    lsort [dict get $core pins]
} -result {d1 d2 d3 g1 g2 g3 g4 hv out vss}

# hand calculation of the bottom p-well: 15 fingers at the generator's 0.48 um pitch for l = 0.15 um and
# 0.29 um of end diffusion give 7.49 um, the gate bar and its gap 0.7 um and 1.5 um to the well's edge
# on each side make 11.19 um; the 7 um fingers with their 0.44 um pad rows above and below give
# 7.88 um and 10.88 um with the edges, so 121.7472 um2 and 44.14 um
test layout-well-hand "the bottom p-well's area and perimeter agree with a hand calculation" -body {
    set parts [::belstack::layout::parts $sizing]
    dict set parts stack {w 7 l 0.15 fingers 15}
    set well [lindex [::belstack::layout::wells $parts] 0]
    list [::belstack::layout::measure_text [dict get $well area]] [::belstack::layout::measure_text [dict get $well perim]]
} -result {121.7472 44.1400}

test layout-well-sizing "the sizing's p-wells are those that the writer draws for its sizes" -body {
    set drawn [lmap well [dict get [::belstack::layout::core $sizing] wells] {
        list [::belstack::layout::measure_text [dict get $well area]] [::belstack::layout::measure_text [dict get $well perim]]
    }]
    set sized [lmap well [dict get $sizing wells] {list [dict get $well area] [dict get $well perim]}]
    list [expr {$drawn eq $sized}] [llength $sized]
} -result {1 4}

test layout-magic-wells "the p-wells that the writer reports are those that Magic extracts from its GDS" -body {
    lassign [::belstack::layout::write $sizing [fresh layout_magic]] script report wells
    lassign [::belstack::layout::check [::belstack::layout::gds $script] $wells] measured misses
    list $misses [lsort [dict keys $measured]]
} -result {{} {d1 d2 d3 vss}}

test layout-check-missing "a core with no GDS fails the p-well check" -body {
    ::belstack::layout::check [file join [fresh layout_check_missing] stack_core.gds] {}
} -returnCodes error -match glob -result {layout: no *stack_core.gds to check}

# reading Magic's extraction
test layout-measure "area and perimeter come from the p-well class in um2 and um" -body {
    set measured [::belstack::layout::measure [layouttest::write measure_good $layouttest::ext] {vss d1 d3}]
    lmap net {vss d1 d3} {list [format %.3f [dict get $measured $net area]] [format %.3f [dict get $measured $net perim]]}
} -result {{135.349 46.540} {250.379 66.580} {381.825 89.480}}

test layout-measure-missing "a missing extraction fails" -body {
    ::belstack::layout::measure [file join [fresh measure_missing] stack_core.ext] {vss}
} -returnCodes error -match glob -result {measure: no extraction *}

test layout-measure-node "a body net that Magic did not extract fails" -body {
    ::belstack::layout::measure [layouttest::write measure_node $layouttest::ext] {vss d4}
} -returnCodes error -match glob -result {*no node d4}

test layout-measure-garbled "a garbled node line fails" -body {
    ::belstack::layout::measure [layouttest::write measure_garbled [string map {"10015152 13316" "10015152 x"} $layouttest::ext]] {d1}
} -returnCodes error -match glob -result {*garbled node line*}

test layout-measure-scale "an extraction without its scale line fails" -body {
    ::belstack::layout::measure [layouttest::write measure_scale [regsub -line {^scale .*$} $layouttest::ext ""]] {d1}
} -returnCodes error -match glob -result {*before the scale line}

test layout-measure-empty "a body net over no p-well fails" -body {
    ::belstack::layout::measure [layouttest::write measure_empty $layouttest::ext] {hv}
} -returnCodes error -match glob -result {*no p-well under hv}

test layout-measure-twice "a body net in two nodes fails" -body {
    ::belstack::layout::measure [layouttest::write measure_twice "$layouttest::ext[lindex [split $layouttest::ext \n] 6]\n"] {d1}
} -returnCodes error -match glob -result {*d1 is in two nodes}

# report against measurement
test layout-compare-limit "a p-well four grid squares off agrees, and one just past that is named" -body {
    set wells [list [dict create device xm2 body d1 area 250.0 perim 66.0]]
    set inside [dict create d1 [dict create area [expr {250.0 + 0.00009}] perim [expr {66.0 - 0.0099}]]]
    set past [dict create d1 [dict create area [expr {250.0 + 0.00011}] perim 66.0]]
    set short [dict create d1 [dict create area 250.0 perim [expr {66.0 - 0.0101}]]]
    list [::belstack::layout::compare $wells $inside] [::belstack::layout::compare $wells $past] [::belstack::layout::compare $wells $short]
} -result {{} {{xm2 (d1): area 250.0000 reported, 250.0001 in Magic}} {{xm2 (d1): perim 66.0000 reported, 65.9899 in Magic}}}

test layout-resistor-width "a settling resistor wider than the generator's 0.35 um is refused" -body {
    set wide $sizing
    dict set wide settle width 0.69
    ::belstack::layout::core $wide
} -returnCodes error -result {layout: no generator for a res_xhigh_po of 0.69 um}

test layout-narrow-fingers "stacked fingers of 2.1 um take both straps, and 2.09 um is refused" -body {
    set result {}
    foreach w {2.1 2.09} {
        set narrow $sizing
        dict set narrow device wf $w
        lappend result [catch {::belstack::layout::core $narrow} message] [string match "layout: fingers of $w um leave no room*" $message]
    }
    set result
} -result {0 0 1 1}

test layout-no-kit "Magic without PDK_ROOT fails with the variable named" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set failed [catch {::belstack::layout::extract [file join [fresh layout_no_kit] stack_core.gds] stack_core} message]
    set ::env(PDK_ROOT) $saved
    list $failed $message
} -result {1 {layout: PDK_ROOT is not set}}

unset sizing

test layout-mim-largest "a MIM of the generator's largest side is drawn, and one a grid step over it fails" -body {
    set ::belstack::layout::drawing {}
    set at [::belstack::layout::mim xct4 0 0 30.0]
    list [dict get $at width] [llength $::belstack::layout::drawing] \
        [catch {::belstack::layout::mim xct4 0 0 30.005} message] $message [llength $::belstack::layout::drawing]
} -result {31.865 1 1 {layout: xct4 needs a MIM side of 30.005 um, over the generator's 30.0 um} 1}
