# the discharge path's resistance from the layout writer, and the wiring given back to the sizing

namespace eval pathstest {
    # the kit's extraction values as Magic's technology file gives them, in ohms
    variable ohms {licon 185.0 mcon 9.3 via1 4.5 via2 3.41 metal1 0.125 metal2 0.125 metal3 0.047}
    # four stacked devices of 17 fingers of 7 um, with one-finger gate capacitors and clamps
    variable parts {depth 4 stack {w 7 l 0.15 fingers 17} gates {{w 0.42 l 2 fingers 1} {w 0.42 l 2 fingers 1}
        {w 0.42 l 2 fingers 1}} clamp {w 0.42 l 4}}

    proc tech {name text} {
        set path [file join [fresh paths-$name] sky130A.tech]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }
    variable tech "tech\n format 35\nend\n\nextract\n style ngspice variants (),(si)\n resist (allli)/locali 12800\n\
 resist (allm1)/metal1 125\n resist (allm2)/metal2 125\n resist (allm3)/metal3 47\n contact ndc,nsc 185000\n\
 contact mcon 9300\n contact m2c 4500\n contact m3c 3410\n\n style other\n resist (allm1)/metal1 999\nend\n"
}

# hand calculation of the vss path, 17 fingers of 7 um:
# contacts: 20 licons and 19 mcons a stripe, 185 / 20 + 9.3 / 19 = 9.7395 ohm; a terminal's 9 stripes serve
#   1 + 8 x 2 fingers, so 9.7395 x (1 + 8 x 4) / 17^2 = 1.1121 ohm
# metal: the source strap is 3 um tall (half of 7 - 0.8 is 3.1, above the 3 um cap); the stripe's free 3.85 um
#   of metal1 0.23 um wide counts a third, weighted by (3.85 / 7)^2: 0.125 x 3.85 / 3 / 0.23 x 0.3025 = 0.2110;
#   via1 on 2.8 um is 8 cuts, 4.5 / 8 = 0.5625; both by 33 / 289: 0.0883 ohm
#   the bottom well starts at 2 + 0.6 + 2.5 + 0.4 + 1.6 = 7.1 um and is 1.5 + 7.88 + 1.5 tall, so the device
#   starts at 8.6, its diffusion at 9.04 and the source strap spans 9.19 to 12.19, centre 10.69; the pin's
#   centre is 2.3, and the plate is 17 x 0.48 + 0.29 + 0.07 = 8.52 um wide: 0.125 x 8.39 / 8.52 = 0.1231
#   metal 0.0883 + 0.1231 = 0.2114 ohm
test paths-vss-hand "the vss path's contacts and metal agree with a hand calculation" -body {
    set vss [dict get [::belstack::layout::paths $pathstest::parts $pathstest::ohms] vss]
    list [format %.4f [dict get $vss contacts]] [format %.4f [dict get $vss metal]]
} -result {1.1121 0.2114}

test paths-inner-twice "an inner node carries two terminals' contacts, out and vss one each" -body {
    set paths [::belstack::layout::paths $pathstest::parts $pathstest::ohms]
    list [lsort [dict keys $paths]] [format %.4f [expr {[dict get $paths d2 contacts] / [dict get $paths out contacts]}]] \
        [expr {[dict get $paths vss contacts] == [dict get $paths out contacts]}]
} -result {{d1 d2 d3 out vss} 2.0000 1}

# the share of 17 fingers is 33 / 289 and of 34 fingers 67 / 1156, a ratio of 1.970
test paths-wider "a stack of twice the fingers has about half the contact resistance, by the stripes' shares" -body {
    set more [dict replace $pathstest::parts stack {w 7 l 0.15 fingers 34}]
    set one [dict get [::belstack::layout::paths $pathstest::parts $pathstest::ohms] d1 contacts]
    set two [dict get [::belstack::layout::paths $more $pathstest::ohms] d1 contacts]
    format %.3f [expr {$one / $two}]
} -result 1.970

test paths-stripe-limit "a finger just past a licon pitch gains a licon, and one just short does not" -body {
    # 7 um holds (7 - 0.54) / 0.34 + 1 = 20 licons; 20 need 7.0, 21 need 7.34
    lmap w {7.0 7.335 7.34} { dict get [::belstack::layout::stripe $w 17 $pathstest::ohms] licons }
} -result {20 20 21}

test paths-cuts-limit "a via1 area gains its second cut at 0.58 um and not at 0.575 um" -body {
    list [::belstack::layout::cuts via1 0.575] [::belstack::layout::cuts via1 0.58] [::belstack::layout::cuts via1 2.8] [::belstack::layout::cuts via2 0.28]
} -result {1 2 8 1}

test paths-kit-values "the kit's values come from the first extract style of Magic's technology file, in ohms" -body {
    set read [::belstack::layout::resistances [::belstack::kit::techfile sky130]]
    set stand [::belstack::layout::resistances [pathstest::tech first $pathstest::tech]]
    list [dict get $read licon] [dict get $read mcon] [dict get $read via1] [dict get $read via2] [dict get $read metal1] [dict get $read metal3] \
        [dict get $stand metal1]
} -result {185.0 9.3 4.5 3.41 0.125 0.047 0.125}

test paths-kit-garbled "a technology file with a garbled or a missing value, or none at all, fails" -body {
    set garbled [pathstest::tech garbled [string map {"m2c 4500" "m2c x"} $pathstest::tech]]
    set missing [pathstest::tech missing [string map {" contact m3c 3410\n" ""} $pathstest::tech]]
    set results {}
    foreach path [list $garbled $missing [file join [fresh paths-none] none.tech]] {
        lappend results [catch {::belstack::layout::resistances $path} message] [regsub {^layout: \S+ } $message {}]
    }
    lreplace $results end end [string match "*cannot be read" [lindex $results end]]
} -result {1 {gives via1 as 'contact m2c x', not a positive value} 1 {gives no contact m3c in its first extract style} 1 1}

# wiring: a stand-in core of depth 4, out moving by 1 and d_i by i / 4 of hv
namespace eval pathstest {
    variable core [join [list ".subckt stack_core hv out vss g1 g2 g3 g4 d1 d2 d3" \
        "X0 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15" "X1 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 w=7 l=0.15" \
        "X2 d3 g3 d2 d2 sky130_fd_pr__nfet_01v8 w=7 l=0.15" "X3 out g4 d3 d3 sky130_fd_pr__nfet_01v8 w=7 l=0.15" \
        "Cw0 d1 hv 3e-14" "Cw1 hv d2 2.5e-14" "Cw2 d3 hv 5e-14" "Cw3 hv vss 3e-13" "Cw4 d1 d2 1e-14" "Cw5 out__n1 d3__n2 2e-14" \
        "Cw6 g2 hv 2e-15" "Cw7 out vss 4e-15" ".ends stack_core"] \n]
    variable wells {depth 4 device {w 100} wells {{area 100 perim 40} {area 200 perim 60} {area 150 perim 50} {area 300 perim 70}}}
}

# hand calculation at 1.2e-16 F/um2: d1-hv 30 - 24 = 6 fF moving 1/4, d2-hv 25 - 18 = 7 fF moving 1/2,
# d3-hv 50 - 36 = 14 fF moving 3/4, d1-d2 10 fF moving 1/4, out-d3 20 fF moving 1/4, out-vss 4 fF moving 1:
# 1.5 + 3.5 + 10.5 + 2.5 + 5 + 4 = 27 fF a volt; vss-hv and g2-hv touch no stack node
test wiring-hand "the wiring's charge per volt agrees with a hand calculation" -body {
    lassign [::belstack::wiring::measure $pathstest::core $pathstest::wells 1.2e-16] pairs charge
    list [format %.4g $charge] [lsort [dict keys $pairs]]
} -result {2.7e-14 {{d1 d2} {d1 hv} {d2 hv} {d3 hv} {d3 out} {out vss}}}

test wiring-file "the written charge is read back per um of stack width" -body {
    lassign [::belstack::wiring::measure $pathstest::core $pathstest::wells 1.2e-16] pairs charge
    set path [::belstack::wiring::write $pathstest::wells $pairs $charge core.spice [file join [fresh wiring-file] w.tsv] "belstack wiring s c"]
    format %.4g [::belstack::wiring::charge $path]
} -result 2.7e-16

test wiring-file-bad "a missing file, a garbled value, a short line or two charge lines fail" -body {
    set folder [fresh wiring-bad]
    set good "net\tnet\tfarads\nd1\td2\t1e-14\ncharge\tper_um\t2.7e-16\n"
    set results [list [catch {::belstack::wiring::charge [file join $folder none.tsv]} message] [string match "*cannot be read" $message]]
    foreach {name text} [list garbled [string map {2.7e-16 x} $good] short [string map {"d1\td2\t1e-14" "d1\t1e-14"} $good] \
            twice "$good[lindex [split $good \n] 2]\n"] {
        set path [file join $folder $name.tsv]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        lappend results [catch {::belstack::wiring::charge $path} message] [regsub {^wiring: \S+ } $message {}]
    }
    set results
} -result {1 1 1 {has the line 'charge	per_um	x', whose value is no capacitance} 1 {has the line 'd1	1e-14', not three fields} 1 {has 2 charge lines, not one}}

test wiring-against-limit "the layout's wiring stands just inside 5 percent of the committed one, in either direction, and is named just past it" -body {
    list [::belstack::wiring::against 1.049 1.0 0.05] [::belstack::wiring::against 0.951 1.0 0.05] \
        [string match "*5.1 percent*" [::belstack::wiring::against 1.051 1.0 0.05]] [string match "*5.1 percent*" [::belstack::wiring::against 0.949 1.0 0.05]] \
        [catch {::belstack::wiring::against x 1.0 0.05}]
} -result {{} {} 1 1 1}
