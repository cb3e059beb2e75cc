# resistor length for a resistance
proc ::belstack::size::length {kit typical resistance} {
    variable resistor_width
    variable grid
    set short [passive resistor $kit $typical $resistor_width 10.0]
    set long [passive resistor $kit $typical $resistor_width 110.0]
    set slope [expr {($long - $short) / 100.0}]
    set l [up [expr {10.0 + ($resistance - $short) / $slope}] $grid]
    expr {max($l, 1.0)}
}

# MIM side for a capacitance
proc ::belstack::size::side {kit typical capacitance} {
    variable grid
    set target [expr {1e-15 * ceil($capacitance / 1e-15 - 1e-9)}]
    set small [expr {sqrt([passive mim $kit $typical 5.0 5.0])}]
    set large [expr {sqrt([passive mim $kit $typical 20.0 20.0])}]
    set slope [expr {($large - $small) / 15.0}]
    set value [up [expr {max(1.0, 5.0 + (sqrt($target) - $small) / $slope)}] $grid]
    while {[passive mim $kit $typical $value $value] < $target} {
        set value [clean [expr {$value + $grid}]]
    }
    return $value
}

# p-wells as the layout writer draws them, from the bottom device up
proc ::belstack::size::wells {depth length finger fingers channels clamp} {
    set gates [lmap channel $channels {dict create w [dict get $channel wf] l $::belstack::gate::length fingers [dict get $channel fingers]}]
    set parts [dict create depth $depth stack [dict create w $finger l $length fingers $fingers] gates $gates \
        clamp [dict create w [dict get $clamp w] l [dict get $clamp l]]]
    lmap well [::belstack::layout::wells $parts] {
        dict create area [::belstack::layout::measure_text [dict get $well area]] perim [::belstack::layout::measure_text [dict get $well perim]]
    }
}

# the drawn discharge path's resistance for these sizes, from the layout writer and the kit's
# extraction values, and the wiring charge per volt and um of stack width
proc ::belstack::size::parasitic {kit depth length finger fingers channels clamp} {
    variable wiring
    variable ohms
    set gates [lmap channel $channels {dict create w [dict get $channel wf] l $::belstack::gate::length fingers [dict get $channel fingers]}]
    set parts [dict create depth $depth stack [dict create w $finger l $length fingers $fingers] gates $gates \
        clamp [dict create w [dict get $clamp w] l [dict get $clamp l]]]
    set techfile [::belstack::kit::techfile $kit]
    if {![dict exists $ohms $techfile]} { dict set ohms $techfile [::belstack::layout::resistances $techfile] }
    set paths [::belstack::layout::paths $parts [dict get $ohms $techfile]]
    set total 0.0
    dict for {name path} $paths {
        set total [expr {$total + [dict get $path contacts] + [dict get $path metal]}]
    }
    dict create ohms $total charge [::belstack::wiring::charge $wiring] paths $paths
}

# emitter current of one pnp unit at a forward drop with its base on its collector, the currents
# moved from the model's tref to TEMP as ngspice's Gummel-Poon moves them (xti, eg, xtb); the reverse
# Early voltage var takes about a fifth off the collector current at 0.7 V, and at -40 C the base
# leakage ise adds about a twentieth
proc ::belstack::size::emitter {model temp drop} {
    foreach key {is bf nf ise ne xti xtb eg tref var} {
        if {![dict exists $model $key]} { error "emitter: the pnp model has no $key" }
    }
    set kelvin [expr {273.15 + $temp}]
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set ratio [expr {$kelvin / (273.15 + [dict get $model tref])}]
    set factor [expr {[dict get $model eg] * ($ratio - 1) / $thermal + [dict get $model xti] * log($ratio)}]
    set beta [expr {[dict get $model bf] * $ratio ** [dict get $model xtb]}]
    set junction [expr {[dict get $model is] * exp($factor) * exp($drop / ([dict get $model nf] * $thermal))}]
    set leakage [expr {[dict get $model ise] * exp($factor / [dict get $model ne]) / $ratio ** [dict get $model xtb] \
        * exp($drop / ([dict get $model ne] * $thermal))}]
    expr {$junction * (1 - $drop / [dict get $model var] + 1.0 / $beta) + $leakage}
}

# charge-equivalent junction capacitance
proc ::belstack::size::swing {diode area perim bias} {
    set total 0.0
    foreach {c m p scale} [list cj mj pb $area cjsw mjsw php $perim] {
        set exponent [expr {1.0 - [dict get $diode $m]}]
        set potential [dict get $diode $p]
        set total [expr {$total + [dict get $diode $c] * $scale * $potential / $exponent
            * (pow(1.0 + $bias / $potential, $exponent) - 1.0) / $bias}]
    }
    return $total
}

# on-resistance over the discharge
proc ::belstack::size::ron {table l wf w vds vgs} {
    expr {$vds / ([::belstack::table::lookup $table id_w [list l $l wf $wf vds $vds vgs $vgs]] * $w)}
}

# on-resistance near zero Vds from Id and gds at the tables' least Vds of 0.05 V, exact for a
# square-law channel and within a fifth below threshold
proc ::belstack::size::ron0 {table l wf w vgs} {
    set point [list l $l wf $wf vds 0.05 vgs $vgs]
    set id [::belstack::table::lookup $table id_w $point]
    set gds [expr {$id * [::belstack::table::lookup $table gds_id $point]}]
    expr {1.0 / ((2.0 * $id / 0.05 - $gds) * $w)}
}

# clamp finger current
proc ::belstack::size::clampcurrent {table l wf v} {
    if {$v <= 0} { return 0.0 }
    if {$v < 0.05} {
        return [expr {[::belstack::table::lookup $table id_w [list l $l wf $wf vds 0.05 vgs $v]] * $wf * $v / 0.05}]
    }
    expr {[::belstack::table::lookup $table id_w [list l $l wf $wf vds $v vgs $v]] * $wf}
}

# on state of the stack
proc ::belstack::size::onstate {table device clamp depth rseg rsettle rc hv vdd} {
    variable on_sweeps
    set count [expr {$depth - 1}]
    set gates [lrepeat $count [expr {$vdd / 2}]]
    for {set sweep 0} {$sweep < $on_sweeps} {incr sweep} {
        set moved 0.0
        for {set k 0} {$k < $count} {incr k} {
            set below [expr {$k == 0 ? $vdd : [lindex $gates $k-1]}]
            set above [expr {$k == $count - 1 ? $hv : [lindex $gates $k+1]}]
            # the bisection stops at the tables' 2 V end, far above any clamp voltage
            set low 0.0
            set high [expr {min(2.0, max($below, $above))}]
            for {set i 0} {$i < 50} {incr i} {
                set v [expr {($low + $high) / 2}]
                set net [expr {($below - $v) / $rseg + ($above - $v) / $rseg - $v / $rsettle
                    - [clampcurrent $table [dict get $clamp l] [dict get $clamp w] $v]}]
                if {$net > 0} { set low $v } else { set high $v }
            }
            if {$v > 1.999} { error "onstate: an upper gate sits at the tables' 2 V limit" }
            set moved [expr {max($moved, abs($v - [lindex $gates $k]))}]
            lset gates $k $v
        }
        if {$moved < 1e-7} break
    }
    if {$moved >= 1e-7} { error "onstate: the gates still move by $moved V after $on_sweeps sweeps" }

    # currents down the stack
    set current [expr {$hv / $rc}]
    set on [expr {$current * [ron0 $table [dict get $device l] [dict get $device wf] [dict get $device w] [lindex $gates end]]}]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set v [lindex $gates $k]
        set current [expr {$current + $v / $rsettle + [clampcurrent $table [dict get $clamp l] [dict get $clamp w] $v]}]
        set gate [expr {$k == 0 ? $vdd : [lindex $gates $k-1]}]
        set on [expr {$on + $current * [ron0 $table [dict get $device l] [dict get $device wf] [dict get $device w] $gate]}]
    }
    list $on [tcl::mathfunc::min {*}$gates]
}

# clamp voltage at a current
proc ::belstack::size::clampvoltage {table l wf current} {
    set low 0.0
    set high 2.0
    if {[clampcurrent $table $l $wf $high] < $current} {
        return $high
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[clampcurrent $table $l $wf $middle] < $current} { set low $middle } else { set high $middle }
    }
    expr {($low + $high) / 2}
}

# driver taper, even count
proc ::belstack::size::taper {wp widths block} {
    variable taper
    variable grid
    set stages {}
    set wn [expr {$wp / 2}]
    while {$wn > [lindex $widths 0] * $taper || [llength $stages] % 2 == 1 || [llength $stages] == 0} {
        set fingers_n [expr {max(1, int(ceil($wn / [lindex $widths end])))}]
        set wf_n [up [expr {max([lindex $widths 0], $wn / $fingers_n)}] $grid]
        set fingers_p [expr {max(1, int(ceil(2 * $wn / [lindex $widths end])))}]
        set wf_p [up [expr {max([lindex $widths 0], 2 * $wn / $fingers_p)}] $grid]
        set stages [linsert $stages 0 [dict create wn $wf_n mn $fingers_n wp $wf_p mp $fingers_p]]
        set wn [expr {$wn / $taper}]
        if {[llength $stages] > 12} { error "size $block: the driver taper does not end" }
    }
    return $stages
}

# driver standby current
proc ::belstack::size::standby {tables l stages vdd} {
    set total 0.0
    set index 0
    foreach stage $stages {
        incr index
        lassign [expr {$index % 2 ? {nfet_01v8 wn mn} : {pfet_01v8 wp mp}}] device width count
        set wf [dict get $stage $width]
        set total [expr {$total + [::belstack::table::lookup [dict get $tables $device] ioff [list l $l wf $wf vds $vdd]] * $wf * [dict get $stage $count]}]
    }
    return $total
}

# predicted fall per corner; PARASITIC holds the resistance of the drawn discharge path with the devices'
# contacts (ohms) and the wiring's charge per volt of hv and um of stack width (farads)
proc ::belstack::size::falls {spec tables gate_values network ratios length finger w junctions balance parasitic {drive ""}} {
    set kit [dict get $spec kit]
    set hv [dict get $spec hv]
    set depth [expr {[llength $network] + 1}]
    set share [expr {$hv / $depth}]
    set falls {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set table [dict get $tables $name nfet_01v8]
        set vds [expr {$share / 4.0}]
        set resistance [ron $table $length $finger $w $vds [dict get $corner vdd]]
        set i 1
        foreach pair $network {
            incr i
            lassign $pair c cm
            set vgs [::belstack::gate::drive [dict get $gate_values $name] [expr {$c * [dict get $ratios $name]}] $cm $i $depth $hv]
            if {$drive ne ""} { set vgs [expr {$drive * [dict get $corner vdd]}] }
            set vgs [expr {min(2.0, $vgs)}]
            set resistance [expr {$resistance + [ron $table $length $finger $w $vds $vgs]}]
        }
        set resistance [expr {$resistance + [dict get $parasitic ohms]}]
        set charge [expr {[dict get $spec load] * $hv + [::belstack::table::lookup $table cdb_w [list l $length wf $finger vds $share vgs 0]] * $w * $hv
            + [dict get $parasitic charge] * $w * $hv}]
        for {set i 1} {$i < $depth} {incr i} {
            set cb [passive mim $kit $corner [lindex $balance $i-1] [lindex $balance $i-1]]
            set charge [expr {$charge + ($cb + [lindex $junctions $i-1]) * $i * $share}]
        }
        dict set falls $name [expr {log(9.0) * $resistance * $charge / $hv}]
    }
    return $falls
}

# upper gate edges
proc ::belstack::size::edges {spec gate_values network ratios corner} {
    set hv [dict get $spec hv]
    set depth [expr {[llength $network] + 1}]
    set edges {}
    set i 1
    foreach pair $network {
        incr i
        lassign $pair c cm
        set c [expr {$c * [dict get $ratios $corner]}]
        lappend edges [list $c $cm {*}[::belstack::gate::charge [dict get $gate_values $corner] $c $cm $i $depth $hv]]
    }
    return $edges
}

# charge pulled off G1
proc ::belstack::size::collapse {spec gate_values network ratios corner} {
    set share [expr {[dict get $spec hv] / ([llength $network] + 1)}]
    set pull 0.0
    set i 1
    foreach edge [edges $spec $gate_values $network $ratios $corner] {
        incr i
        lassign $edge c cm kick peak
        set pull [expr {$pull + $c * (($i - 1) * $share + $kick - $peak)}]
    }
    return $pull
}

# one figure per corner
proc ::belstack::size::over {predicted figure corners} {
    set values {}
    foreach corner $corners {
        if {![dict exists $predicted $corner $figure]} { error "no $figure predicted at $corner" }
        dict set values $corner [dict get $predicted $corner $figure]
    }
    return $values
}

# predicted figures against budgets
proc ::belstack::size::refusals {predicted budget scopes hv} {
    set band $::belstack::benches::band
    set conflicts {}
    lassign [worst min [over $predicted held_v [dict get $scopes held]]] held at
    if {$hv - $held > [dict get $budget held]} {
        lappend conflicts "hold_level: [format %.5g $held] V predicted at $at, more than [format %.4g [dict get $budget held]] V below hv"
    }
    lassign [worst max [over $predicted leakage_tc_ua [dict get $scopes leakage]]] leak at
    if {$leak * 1e-6 > [dict get $budget leakage]} {
        lappend conflicts "leakage: [format %.4g $leak] uA predicted at $at with the resistors' temperature coefficient, against [format %.4g [expr {[dict get $budget leakage] * 1e6}]] uA"
    }
    lassign [worst max [over $predicted on_v [dict get $scopes discharge]]] on at
    if {$on > [dict get $budget discharge]} {
        lappend conflicts "discharge_level: [format %.3g $on] V predicted at $at with [format %.3g [dict get $predicted $at von_v]] V of least gate drive, against [format %.4g [dict get $budget discharge]] V"
    }
    # the armed instant comes only within the re-arm band of the held level, so the band is taken off
    lassign [worst min [over $predicted held_v [dict get $scopes armed]]] held at
    if {$held - $band < [dict get $budget armed]} {
        lappend conflicts "armed_level: the held level of [format %.5g $held] V at $at, less the re-arm band of $band V, is below the armed budget of [format %.5g [dict get $budget armed]] V"
    }
    return $conflicts
}

# sizes from the equations
proc ::belstack::size::equations {spec folder {adjust {}}} {
    variable step
    variable settle_most
    variable fall_room
    variable depth_max
    variable width_max
    variable grid
    variable resistor_width
    variable kick_share
    variable recovery
    variable settle_segments
    variable rc_spread
    variable diode_drop
    variable supply_device
    variable taper
    variable edge_share
    variable clock
    variable long_fire
    variable rc_room
    variable rearm_margin
    variable divider_share
    variable recovery_room
    variable recovery_falls

    set block [dict get $spec block]
    set kit [dict get $spec kit]
    set hv [dict get $spec hv]
    set load [dict get $spec load]
    set rows [rows $spec]
    set budget [budgets $spec $rows]
    set scopes [dict map {key value} $budget {scope $spec $rows $key}]
    set tables [tables $spec $folder]
    set typical [typical $spec]
    set corners [dict get $spec corners]
    set names {}
    foreach corner $corners { lappend names [dict get $corner name] }
    set temperatures {}
    foreach corner $corners { lappend temperatures [dict get $corner temp] }
    set cold [tcl::mathfunc::min {*}$temperatures]
    set hot [tcl::mathfunc::max {*}$temperatures]
    set result [dict create block $block kit $kit hv $hv load $load budgets $budget]

    # stack depth
    set depth [expr {int(ceil($hv / [dict get $budget stress] - 1e-9))}]
    if {$depth > $depth_max} {
        refuse $block [list "stress_off: $hv V needs $depth devices at [dict get $budget stress] V each, more than $depth_max"]
    }
    set share [expr {$hv / $depth}]
    dict set result depth $depth

    # finger width by off-current
    set axis [dict get [dict get $tables [dict get $typical name] nfet_01v8] axes]
    set lengths [dict get $axis l]
    set widths [dict get $axis wf]
    set lmin [lindex $lengths 0]
    set best ""
    foreach wf $widths {
        set leaks {}
        foreach name $names {
            dict set leaks $name [::belstack::table::lookup [dict get $tables $name nfet_01v8] ioff [list l $lmin wf $wf vds $share]]
        }
        lassign [worst max $leaks] leak corner_of_leak
        if {$best eq "" || $leak < $best} {
            set best $leak
            set finger $wf
            set hold_corner $corner_of_leak
        }
    }
    set hold_table [dict get $tables $hold_corner nfet_01v8]
    dict set result finger $finger
    dict set result binding hold $hold_corner

    # passives at every corner
    set pw2dn {}
    set supply {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set pw2dn $name [passive diode $kit sky130_fd_pr__model__parasitic__diode_pw2dn $corner]
        dict set supply $name [passive bipolar $kit [::belstack::kit::cell $kit $supply_device] $corner]
    }

    # divider from the leakage budget
    set divider_current [expr {[dict get $budget leakage] * $divider_share}]
    set rseg_actual [expr {$hv / ($depth * $divider_current)}]
    set factors {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name ni [dict get $scopes leakage]} continue
        set r_corner [passive resistor $kit $corner $resistor_width 100.0]
        set r_typical [passive resistor $kit $typical $resistor_width 100.0]
        set ratio [passive ratio $kit $corner $resistor_width 100.0 [dict get $corner temp]]
        dict set factors $name [expr {$r_corner / $r_typical * $ratio}]
    }
    lassign [worst min $factors] factor leak_corner
    set rseg [expr {$rseg_actual / $factor * [adjusted $adjust segment 1.0]}]
    set segment_length [length $kit $typical $rseg]
    set rseg [passive resistor $kit $typical $resistor_width $segment_length]
    dict set result divider [dict create length $segment_length width $resistor_width ohms $rseg]
    dict set result binding leakage $leak_corner

    # MIM ratios by corner
    set mim_ratios {}
    foreach corner $corners {
        dict set mim_ratios [dict get $corner name] [expr {[passive mim $kit $corner 20.0 20.0] / [passive mim $kit $typical 20.0 20.0]}]
    }

    # clamps at the cold corner
    set clamp_corners {}
    foreach corner $corners {
        if {[dict get $corner temp] == $cold} { lappend clamp_corners [dict get $corner name] }
    }
    set rearm_current [expr {$hv / ($depth * $rseg)}]
    set worsts {}
    foreach l $lengths {
        if {$l > [adjusted $adjust clamp $l]} continue
        set voltages {}
        foreach name $clamp_corners {
            dict set voltages $name [clampvoltage [dict get $tables $name nfet_01v8] $l [lindex $widths 0] $rearm_current]
        }
        dict set worsts $l [worst max $voltages]
    }
    set l [longest [dict map {l pair} $worsts {lindex $pair 0}] [dict get $budget stress]]
    if {$l eq ""} {
        refuse $block [list "clamp: no single finger holds [dict get $budget stress] V at [format %.3g $rearm_current] A"]
    }
    lassign [dict get $worsts $l] voltage clamp_corner
    set clamp [dict create l $l w [lindex $widths 0] volts $voltage corner $clamp_corner current $rearm_current]
    dict set result clamp $clamp

    # refine width and capacitors at each length from the shortest, until the Rc bounds leave room;
    # a longer device costs fall time that the width must buy back with more junction and balance charge
    set crossed {}
    for {set index [expr {min([adjusted $adjust length 0], [llength $lengths] - 1)}]} {$index < [llength $lengths]} {incr index} {
        set length [lindex $lengths $index]
        set fingers [expr {max(4, [adjusted $adjust fingers 0])}]
        set overflow 0
        set channels [lrepeat [expr {$depth - 1}] [dict create wf [lindex $widths 0] fingers 1]]
        for {set pass 0} {$pass < 12} {incr pass} {
            set w [expr {$fingers * $finger}]
            set wells [wells $depth $length $finger $fingers $channels $clamp]
            set parasitic [parasitic $kit $depth $length $finger $fingers $channels $clamp]

            # balance capacitors on the drawn p-wells
            set junctions {}
            set balance {}
            for {set i 1} {$i < $depth} {incr i} {
                set well [lindex $wells $i]
                set swings {}
                foreach name $names {
                    dict set swings $name [swing [dict get $pw2dn $name] [dict get $well area] [dict get $well perim] [expr {$hv - $i * $share}]]
                }
                lassign [worst max $swings] cj
                lappend junctions $cj
                set cb [expr {$cj * ($depth - $i) / double($i) * [adjusted $adjust balance 1.0]}]
                set cb_side [side $kit $typical $cb]
                lappend balance $cb_side
            }

            # the gate network takes the least drive that meets the fall, designed at the corner with the
            # least headroom of vdd over the gate capacitor's threshold
            set gate_values {}
            foreach corner $corners {
                set name [dict get $corner name]
                dict set gate_values $name [::belstack::gate::values [dict get $tables $name nfet_01v8] [dict get $corner vdd] $length $finger $w $share]
            }
            lassign [worst min [dict map {name values} $gate_values {expr {[dict get $values vdd] - [dict get $values vth]}}]] - gate_corner
            set design [dict get $gate_values $gate_corner]
            set floor [expr {[dict get $design channel] * [lindex $widths 0]}]
            set target [expr {[dict get $budget fall] * [adjusted $adjust fall 1.0]}]
            set drive [clean [expr {[dict get $design vth] + $::belstack::gate::drive_step}]]
            set highest [clean [expr {$kick_share * [dict get $design vdd]}]]
            while 1 {
                lassign [::belstack::gate::design $design $drive $depth $hv $floor] network
                set falls [falls $spec $tables $gate_values $network $mim_ratios $length $finger $w $junctions $balance $parasitic]
                lassign [worst max $falls] fall fall_corner
                if {$fall <= $target || $drive >= $highest} break
                set drive [clean [expr {min($highest, $drive + $::belstack::gate::drive_step)}]]
            }

            # drawn network sizes
            set sides {}
            set channels {}
            set drawn {}
            foreach pair $network {
                lassign $pair c cm
                set ton_side [side $kit $typical $c]
                lappend sides $ton_side
                set width [expr {$cm / [dict get $design channel]}]
                set count [expr {max(1, int(ceil($width / [lindex $widths end] - 1e-9)))}]
                set wf_m [up [expr {max([lindex $widths 0], $width / $count)}] $grid]
                lappend channels [dict create wf $wf_m fingers $count]
                lappend drawn [list [passive mim $kit $typical $ton_side $ton_side] [expr {$count * $wf_m * [dict get $design channel]}]]
            }
            set network $drawn
            set falls [falls $spec $tables $gate_values $network $mim_ratios $length $finger $w $junctions $balance $parasitic]
            lassign [worst max $falls] fall fall_corner

            # the width is sized for the fall with the upper gates at the largest kick, so that the gate
            # network keeps room to trade drive for a lower peak, and for the fall of the drawn network, which
            # is the one judged
            set references [falls $spec $tables $gate_values $network $mim_ratios $length $finger $w $junctions $balance $parasitic $kick_share]
            lassign [worst max $references] reference
            set reference [expr {max($reference, $fall)}]
            set cg [dict get $design cg]
            # the tap node leaves the gate capacitor out, since it holds no channel while the taps recover
            # below its threshold
            set node [tcl::mathfunc::max {*}[lmap pair $network {lindex $pair 0}]]

            # Rc bounds
            set tap [expr {$rseg * $depth / 4.0 * ($node + $cg)}]
            set out_cap [expr {$load + ([::belstack::table::lookup $hold_table cdb_w [list l $length wf $finger vds $share vgs 0]]
                + [::belstack::table::lookup $hold_table cgd_w [list l $length wf $finger vds $share vgs 0]]) * $w}]
            set rc_min [expr {$recovery * $tap / $out_cap}]
            # the hold budget at every corner, with Rc's resistance at that corner against the typical one
            set rc_max ""
            foreach corner $corners {
                set name [dict get $corner name]
                set drop [expr {[::belstack::table::lookup [dict get $tables $name nfet_01v8] ioff [list l $length wf $finger vds $share]] * $w
                    * [passive resistor $kit $corner $resistor_width 100.0] / [passive resistor $kit $typical $resistor_width 100.0]}]
                if {$rc_max eq "" || [dict get $budget held] / $drop < $rc_max} {
                    set rc_max [expr {[dict get $budget held] / $drop}]
                    set leak $drop
                    set leak_corner $name
                }
            }
            if {[info exists ::env(BELSTACK_TRACE)]} { puts stderr "pass $pass fingers $fingers l $length fall $fall at $fall_corner cg $cg drive $drive network $network junctions $junctions balance $balance rc $rc_min..$rc_max" }

            # grow width
            set changed 0
            if {$reference > $target} {
                set wanted [expr {int(ceil($fingers * $reference / $target))}]
                set fingers [expr {max($fingers + 1, $wanted)}]
                set changed 1
            }
            if {$fingers * $finger > $width_max} {
                set overflow 1
                break
            }
            if {[wells $depth $length $finger $fingers $channels $clamp] ne $wells} { set changed 1 }
            if {!$changed} break
        }
        # the next length only when Rc has less room than rc_spread between its bounds; a stack that outgrows
        # the width limit grows further at every longer length
        if {$overflow || $rc_max >= $rc_spread * $rc_min} break
        lappend crossed "at l = $length um and $fingers fingers at least [format %.3g $rc_min] ohm against at most [format %.3g $rc_max] ohm"
    }
    set conflicts {}
    if {$overflow} {
        lappend conflicts "fall_time: [format %.0f [expr {[dict get $budget fall] * 1e12}]] ps needs more than $width_max um of stack at l = $length um, since the balance and junction charge grow with the width"
    } elseif {$fall > max($target, [dict get $budget fall])} {
        lappend conflicts "fall_time: [format %.0f [expr {$fall * 1e12}]] ps predicted at $fall_corner against [format %.0f [expr {[dict get $budget fall] * 1e12}]] ps"
    }
    if {$rc_min > $rc_max} {
        lappend conflicts \
            "Rc bounds cross: the re-arm stress needs at least [format %.3g $rc_min] ohm" \
            "the hold budget of [format %.3g [dict get $budget held]] V with [format %.3g $leak] A of stack leakage at $leak_corner (scaled by Rc's resistance there) allows at most [format %.3g $rc_max] ohm"
    }
    if {[llength $conflicts] && [llength $crossed]} {
        lappend conflicts "the Rc bounds crossed at every shorter length: [join $crossed {, }]"
    }
    if {[llength $conflicts]} { refuse $block $conflicts }

    # the same fall without the drawn path and the wiring, as the schematic's benches see it
    set bares [falls $spec $tables $gate_values $network $mim_ratios $length $finger $w $junctions $balance {ohms 0.0 charge 0.0}]
    set w [expr {$fingers * $finger}]
    dict set result parasitic [dict create ohms [dict get $parasitic ohms] charge [dict get $parasitic charge]]
    dict set result device [dict create l $length wf $finger fingers $fingers w $w]
    dict set result wells $wells
    dict set result turn_on [dict create sides $sides farads [lmap pair $network {lindex $pair 0}]]
    dict set result gate_caps [dict create l $::belstack::gate::length fingers [lmap channel $channels {dict get $channel fingers}] \
        wf [lmap channel $channels {dict get $channel wf}] farads [lmap pair $network {lindex $pair 1}]]
    dict set result gate [dict create corner $gate_corner drive $drive reach $::belstack::gate::reach]
    dict set result balance $balance
    dict set result binding fall $fall_corner
    dict set result binding gate $gate_corner

    # Rc near its lower bound, raised in steps while the on state's current through it misses the discharge
    # budget, because a large load sets a low bound whose current the stack cannot sink near ground
    set rc_target [expr {min($rc_room * $rc_min, sqrt($rc_min * $rc_max)) * [adjusted $adjust rc 1.0]}]
    dict set result rc {}

    # settling resistors, lengthened in steps after Rc while the upper gates sit too low in the on state
    set settle_scale 1.0
    dict set result settle {}

    # on state
    while 1 {
        set settle_length [length $kit $typical [expr {$settle_segments * [adjusted $adjust settle 1.0] * $settle_scale * $rseg}]]
        set rsettle [passive resistor $kit $typical $resistor_width $settle_length]
        set rc_length [length $kit $typical $rc_target]
        set rc [passive resistor $kit $typical $resistor_width $rc_length]
        set ons {}
        set vons {}
        foreach corner $corners {
            set name [dict get $corner name]
            set r_scale [expr {[passive resistor $kit $corner $resistor_width 100.0] / [passive resistor $kit $typical $resistor_width 100.0]}]
            lassign [onstate [dict get $tables $name nfet_01v8] [dict create l $length wf $finger w $w] $clamp $depth \
                [expr {$rseg * $r_scale}] [expr {$rsettle * $r_scale}] [expr {$rc * $r_scale}] $hv [dict get $corner vdd]] on von
            dict set ons $name $on
            dict set vons $name $von
        }
        lassign [worst max [dict filter $ons script {name value} {expr {$name in [dict get $scopes discharge]}}]] on on_corner
        if {$on <= [dict get $budget discharge]} break
        if {$rc_target * $step <= $rc_max / $fall_room} {
            set rc_target [expr {$rc_target * $step}]
        } elseif {$settle_scale * $step <= $settle_most} {
            set settle_scale [expr {$settle_scale * $step}]
        } else {
            break
        }
    }
    dict set result rc [dict create length $rc_length width $resistor_width ohms $rc min $rc_min max $rc_max]
    dict set result settle [dict create length $settle_length width $resistor_width ohms $rsettle]
    dict set result binding discharge $on_corner

    # supply diode: emitter-base junctions of vertical pnp units, which carry out down with hv
    set unit [emitter [dict get $supply [dict get $typical name]] [dict get $typical temp] $diode_drop]
    set current [expr {$out_cap * $hv / 1e-6}]
    set units [expr {max(1, int(ceil($current / $unit - 1e-9)))}]
    set sizes_diode [dict create device $supply_device units $units current $current unit $unit]
    dict set result diode $sizes_diode

    # driver load and collapse charge
    set g1 [tcl::mathfunc::max {*}[dict values $mim_ratios]]
    set g1 [expr {$g1 * [::tcl::mathop::+ {*}[lmap pair $network {lindex $pair 0}]]}]
    set gate1s {}
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        dict set gate1s $name [expr {[::belstack::table::lookup [dict get $tables $name nfet_01v8] cgg_w [list l $length wf $finger vds [expr {$vdd / 2}] vgs [expr {$vdd / 2}]]] * $w}]
    }
    lassign [worst max $gate1s] gate1
    set g1 [expr {$g1 + $gate1}]
    set pulls {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set pulls $name [collapse $spec $gate_values $network $mim_ratios $name]
    }

    # the driver's length is the one with the least standby current at its worst corner, because the
    # kit's shortest pfet_01v8 leaks about a hundred times more than one at 0.18 um when hot
    set driver ""
    set candidates {}
    foreach l $lengths {
        set drives {}
        foreach corner $corners {
            set name [dict get $corner name]
            set vdd [dict get $corner vdd]
            set table [dict get $tables $name pfet_01v8]
            set id [::belstack::table::lookup $table id_w [list l $l wf [lindex $widths end] vds [expr {$vdd / 2}] vgs $vdd]]
            set edge [expr {$g1 * $vdd / 2 / $id / ($edge_share * [dict get $budget fall] / log(9.0))}]
            set linear [::belstack::table::lookup $table id_w [list l $l wf [lindex $widths end] vds [dict get $budget droop] vgs $vdd]]
            dict set drives $name [expr {max($edge, [dict get $pulls $name] / [dict get $falls $name] / $linear) * [adjusted $adjust driver 1.0]}]
        }
        lassign [worst max $drives] wp driver_corner
        set stages [taper $wp $widths $block]
        set standby {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict set standby $name [standby [dict get $tables $name] $l $stages [dict get $corner vdd]]
        }
        lassign [worst max $standby] most most_corner
        dict set candidates $l [list $most $most_corner [dict get [lindex $stages end] wp] [dict get [lindex $stages end] mp]]
        if {$driver eq "" || $most < [dict get $driver most]} {
            set driver [dict create l $l stages $stages corner $driver_corner standby $standby most $most]
        }
    }
    set stages [dict get $driver stages]
    set standby [dict get $driver standby]
    dict set result driver [dict create l [dict get $driver l] stages $stages load $g1 candidates $candidates]
    dict set result binding driver [dict get $driver corner]

    # predicted figures
    set predicted {}
    set rearms {}
    set bleeds_at {}
    set rating [row $rows stress_off max]
    foreach corner $corners {
        set name [dict get $corner name]
        set table [dict get $tables $name nfet_01v8]
        set r_scale [expr {[passive resistor $kit $corner $resistor_width 100.0] / [passive resistor $kit $typical $resistor_width 100.0]}]
        set leak_corner_value [expr {[::belstack::table::lookup $table ioff [list l $length wf $finger vds $share]] * $w}]
        set held [expr {$hv - $leak_corner_value * $rc * $r_scale}]
        set c_out [expr {$out_cap + [dict get $supply $name cje] * [dict get $sizes_diode units]}]
        # re-arm of out and drains
        set t_out [expr {$rearm_margin * log($held / $::belstack::benches::band) * $rc * $r_scale * $c_out}]
        set vth [::belstack::table::lookup $table vth [list l $length wf $finger vds $share vgs 0]]
        set drain_times {}
        for {set i 1} {$i < $depth} {incr i} {
            set cb [passive mim $kit $corner [lindex $balance $i-1] [lindex $balance $i-1]]
            set cd [expr {$cb + [lindex $junctions $i-1] + ([::belstack::table::lookup $table cdb_w [list l $length wf $finger vds $share vgs 0]] + [::belstack::table::lookup $table cgs_w [list l $length wf $finger vds $share vgs 0]]) * $w}]
            lappend drain_times [expr {$rearm_margin * $rsettle * $r_scale * $cd * log($vth / ($::belstack::benches::drain_band * $hv))}]
        }
        set t_gate [expr {log(100.0) * $rseg * $r_scale * $depth / 4.0 * ($node + $cg)}]
        set rearm [expr {max($t_out, $t_gate + [tcl::mathfunc::max {*}$drain_times])}]
        dict set rearms $name $rearm
        set divider [expr {$hv / ($depth * $rseg * $r_scale)}]

        # discharge edge
        set kicks {}
        set peaks {}
        set bleeds {}
        foreach edge [edges $spec $gate_values $network $mim_ratios $name] {
            lassign $edge c cm kick_i peak_i
            lappend kicks $kick_i
            lappend peaks $peak_i
            lappend bleeds [::belstack::gate::bleed $table [dict get $clamp l] [dict get $clamp w] [expr {$c + $cm + $cg}] $peak_i [expr {0.9 * $rating}]]
        }
        dict set bleeds_at $name [tcl::mathfunc::max {*}$bleeds]
        set last [lindex [dict get $result driver stages] end]
        set linear [::belstack::table::lookup [dict get $tables $name pfet_01v8] id_w [list l [dict get $result driver l] wf [dict get $last wp] vds [dict get $budget droop] vgs [dict get $corner vdd]]]
        set droop [expr {[dict get $pulls $name] / [dict get $falls $name] * [dict get $budget droop] / ($linear * [dict get $last wp] * [dict get $last mp])}]
        dict set predicted $name [dict create \
            fall_ps [expr {[dict get $falls $name] * 1e12}] \
            fall_bare_ps [expr {[dict get $bares $name] * 1e12}] \
            held_v $held \
            leakage_ua [expr {($divider + $leak_corner_value) * 1e6}] \
            leakage_tc_ua [expr {($divider / [passive ratio $kit $corner $resistor_width $segment_length [dict get $corner temp]] + $leak_corner_value) * 1e6}] \
            on_v [dict get $ons $name] \
            von_v [dict get $vons $name] \
            rearm_us [expr {$rearm * 1e6}] \
            kick_v [tcl::mathfunc::min {*}$kicks] \
            stress_fire_v [tcl::mathfunc::max {*}$peaks] \
            droop_v $droop \
            standby_ua [expr {[dict get $standby $name] * 1e6}]]
    }
    lassign [worst max $rearms] rearm rearm_corner
    set conflicts [refusals $predicted $budget $scopes $hv]
    if {[llength $conflicts]} { refuse $block $conflicts }

    # simulated and corrected re-arm
    set ratios {}
    foreach corner $corners {
        foreach temp [list $cold $hot] {
            foreach l [list $rc_length $settle_length $segment_length] {
                lappend ratios [passive ratio $kit $corner $resistor_width $l $temp]
            }
        }
    }
    set ratio [tcl::mathfunc::max 1.0 {*}$ratios]
    set predicted_rearm $rearm
    set rearm [expr {1e-7 * ceil(max($rearm, [adjusted $adjust rearm 0.0]) / 1e-7)}]
    dict set result rearm [dict create simulated $rearm ratio $ratio corrected [expr {$rearm * $ratio}] corner $rearm_corner predicted $predicted_rearm]
    dict set result predicted $predicted
    # fire bench length
    set falls_ps [lmap figures [dict values $predicted] {dict get $figures fall_ps}]
    set fire_time [expr {max($recovery_falls * 1e-12 * [tcl::mathfunc::max {*}$falls_ps], $recovery_room * [tcl::mathfunc::max {*}[dict values $bleeds_at]])}]
    set fire_time [expr {10e-9 * ceil($fire_time / 10e-9)}]
    dict set result rating $rating
    dict set result timing [dict create clock $clock long $long_fire recovery $fire_time]
    dict set result adjust $adjust
    dict set result scopes $scopes
    return $result
}
