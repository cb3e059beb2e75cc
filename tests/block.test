# equations on the spec
set sizing [::belstack::size::equations [::belstack::spec::read spec/stack_switch.spec] data/gmid]

namespace eval blocktest {
    # the items of one kind in a drawing, by their first field
    proc items {drawing kind} {
        lsort [lmap item [lsearch -all -inline -index 0 $drawing $kind] {lindex $item 1}]
    }

    # a core drawing with one pin moved up or down
    proc moved {core net dy} {
        set drawing {}
        foreach item [dict get $core drawing] {
            if {[lindex $item 0] eq "pin" && [lindex $item 1] eq $net} {
                lassign $item kind name layer x1 y1 x2 y2
                set item [list $kind $name $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
            }
            lappend drawing $item
        }
        dict replace $core drawing $drawing
    }
}

test block-labels "the block pins its five ports and names the probed gates and drains in the top cell" -body {
    set block [::belstack::layout::block $sizing [::belstack::layout::core $sizing]]
    list [lsort [dict get $block pins]] [blocktest::items [dict get $block drawing] name]
} -result {{fire hv out vdd vss} {d1 d2 d3 g1 g2 g3 g4}}

test block-parts "the block places the core once and draws every divider, turn-on and driver device of the netlist" -body {
    set block [::belstack::layout::block $sizing [::belstack::layout::core $sizing]]
    list [lsearch -all -inline -index 0 [dict get $block drawing] use] [blocktest::items [dict get $block drawing] device]
} -match glob -result {{{use stack_core * 2.000}} {xct2 xct3 xct4 xdn1 xdn2 xdn3 xdn4 xdn5 xdn6 xdp1 xdp2 xdp3 xdp4 xdp5 xdp6 xrc xrd1 xrd2 xrd3 xrd4}}

test block-driver-fingers "each driver device is drawn with the fingers and finger width that the netlist gives it" -body {
    set block [::belstack::layout::block $sizing [::belstack::layout::core $sizing]]
    set misses {}
    set index 0
    foreach stage [dict get $sizing driver stages] {
        incr index
        foreach {type width count} {n wn mn p wp mp} {
            set item [lsearch -inline -index 1 [dict get $block drawing] xd$type$index]
            set parameters [lindex $item 5]
            if {[dict get $parameters nf] != [dict get $stage $count] || abs([dict get $parameters w] - [dict get $stage $width]) > 1e-9} {
                lappend misses xd$type$index
            }
        }
    }
    list $index $misses
} -result {6 {}}

# the kit's pfet generator for w = 2, l = 0.25 and three fingers, as Magic draws it and KLayout reads
# its GDS: n-well 2.27 by 3.0 um, diffusion 0.5 to 2.5 um up, the first stripe's metal1 0.21 to 0.44 um
# across and the pad rows' metal1 0.065 to 0.295 and 2.705 to 2.935 um up
test block-pfet-shape "the pfet shape agrees with the kit generator's drawing" -body {
    set p [::belstack::layout::shape 0 0 2 0.25 3 1 pfet]
    list [dict get $p width] [dict get $p height] [dict get $p diffusion] [lindex [dict get $p stripes] 0] \
        [dict get $p bottom_row] [dict get $p top_row] [llength [dict get $p top_pads]] [llength [dict get $p bottom_pads]]
} -result {2.27 3.0 {0.5 2.5} {0.21 0.44} {0.065 0.295} {2.705 2.935} 1 2}

test block-pfet-no-bottom "a pfet shape without its bottom pad row is refused" -body {
    ::belstack::layout::shape 0 0 2 0.25 3 0 pfet
} -returnCodes error -result {layout: no pfet shape without its bottom pad row}

test block-shape-type "a device type with no shape is refused" -body {
    ::belstack::layout::shape 0 0 2 0.25 3 1 nokit
} -returnCodes error -result {layout: no shape for a device of type nokit}

test block-pin-missing "a core drawing without a pin that the block joins is refused" -body {
    ::belstack::layout::pinbox {{pin hv metal2 0 0 1 1}} out
} -returnCodes error -result {layout: the drawing has no pin out}

test block-gate-below "a core whose g2 pin lies just under 1.3 um above the divider's floor is refused, and one just over it is drawn" -body {
    set core [::belstack::layout::core $sizing]
    set block [::belstack::layout::block $sizing $core]
    set low [lindex [lsearch -inline -index 1 [dict get $block drawing] xrd1] 4]
    lassign [::belstack::layout::pinbox [dict get $core drawing] g2] x1 y1 x2 y2
    # the pin's centre just inside and just outside 1.3 um above the resistors' floor
    set inside [expr {$low - 2.0 + 1.3 + 0.01 - ($y1 + $y2) / 2.0}]
    set outside [expr {$inside - 0.02}]
    list [catch {::belstack::layout::block $sizing [blocktest::moved $core g2 $inside]}] \
        [catch {::belstack::layout::block $sizing [blocktest::moved $core g2 $outside]} message] $message
} -result {0 1 {layout: the core's g2 pin lies below the block's passives}}

test block-depth "a stack of other than four devices is refused by the block writer" -body {
    set deep $sizing
    dict set deep depth 5
    ::belstack::layout::block $deep [::belstack::layout::core $sizing]
} -returnCodes error -result {layout: the block is drawn for a stack of four, not 5}

unset sizing
