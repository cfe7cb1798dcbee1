# combinational cells: delay, slew and energy tables, pin capacitance, leakage

namespace eval ::comb {}

proc ::comb::node {port} {
    return [string tolower $port]
}

# rails and instance line shared by every deck of a cell
proc ::comb::fixture {cell corner netlist ports} {
    set vdd [dict get [::corners::get $corner] vdd]
    set lines [list "* $cell at [dict get [::corners::get $corner] name]" \
        [::spice::header $corner] ".include $netlist" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "xdut [lmap port $ports {node $port}] $cell"]
    return [join $lines \n]
}

# one session for an arc: every slew and load, a rising and a falling input
proc ::comb::arc_deck {cell corner netlist ports arc inputs} {
    lassign $arc related output sense
    set vdd [dict get [::corners::get $corner] vdd]
    # more settling time at the slow corner
    set slow [expr {[dict get [::corners::get $corner] process] eq "ss" ? 1.6 : 1.0}]
    set deck [fixture $cell $corner $netlist $ports]
    append deck "\n.param ramp=0.1n t1=2n load=1f\n"
    foreach pin $inputs {
        if {$pin eq $related} {
            append deck "vin_[node $pin] [node $pin] 0 pwl(0 0 0.1n 0 {0.1n+ramp} $vdd {t1} $vdd {t1+ramp} 0)\n"
        } else {
            return -code error "char: $cell has side inputs, which this characteriser does not drive yet"
        }
    }
    append deck "cload [node $output] 0 {load}\n"

    set in [node $related]
    set out [node $output]
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    # the first input edge rises; with a negative sense the output falls
    if {$sense eq "negative_unate"} {
        set first fall
        set second rise
    } else {
        set first rise
        set second fall
    }
    append deck ".control\n"
    set i 0
    foreach slew [::grid::slews $cell] {
        set ramp [expr {$slew / 0.6}]
        set j 0
        foreach load [::grid::loads $cell] {
            set settle [expr {(0.5 + 40.0 * $load) * $slow + 2.0 * $ramp}]
            set t1 [expr {0.1 + $ramp + $settle}]
            set stop [expr {$t1 + $ramp + $settle}]
            set step [expr {max(0.0005, min($ramp, $settle) / 50.0)}]
            append deck "alterparam ramp=[::spice::num $ramp]n\n"
            append deck "alterparam t1=[::spice::num $t1]n\n"
            append deck "alterparam load=[::spice::num $load]p\n"
            append deck "reset\n"
            append deck "tran [::spice::num [expr {$step / 5}]]n [::spice::num $stop]n 0 [::spice::num $step]n\n"
            set key $i.$j
            # delays and slews of both output edges
            foreach {edge inedge} [list $first rise $second fall] {
                append deck "meas tran d_$edge trig v($in) val=$half $inedge=1 targ v($out) val=$half $edge=1\n"
                if {$edge eq "rise"} {
                    append deck "meas tran s_$edge trig v($out) val=$low rise=1 targ v($out) val=$high rise=1\n"
                } else {
                    append deck "meas tran s_$edge trig v($out) val=$high fall=1 targ v($out) val=$low fall=1\n"
                }
                append deck "echo RESULT cell_$edge.$key \$&d_$edge\n"
                append deck "echo RESULT ${edge}_transition.$key \$&s_$edge\n"
            }
            # supply charge of each half, and the settled current at its end
            set tail1 [expr {$t1 - $settle * 0.1}]
            set tail2 [expr {$stop - $settle * 0.1}]
            append deck "meas tran q1 integ i(vvdd) from=0.1n to=[::spice::num $t1]n\n"
            append deck "meas tran q2 integ i(vvdd) from=[::spice::num $t1]n to=[::spice::num $stop]n\n"
            append deck "meas tran l1 avg i(vvdd) from=[::spice::num $tail1]n to=[::spice::num $t1]n\n"
            append deck "meas tran l2 avg i(vvdd) from=[::spice::num $tail2]n to=[::spice::num $stop]n\n"
            append deck "echo RESULT q_$first.$key \$&q1\n"
            append deck "echo RESULT q_$second.$key \$&q2\n"
            append deck "echo RESULT l_$first.$key \$&l1\n"
            append deck "echo RESULT l_$second.$key \$&l2\n"
            append deck "echo RESULT window.$key [::spice::num [expr {($t1 - 0.1) * 1e-9}]]\n"
            incr j
        }
        incr i
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# energy per output edge less leakage and, on a rising output, the load's C V^2
proc ::comb::arc_tables {cell corner results {slews {}}} {
    set vdd [dict get [::corners::get $corner] vdd]
    if {![llength $slews]} {
        set slews [::grid::slews $cell]
    }
    set loads [::grid::loads $cell]
    set tables [dict create slews $slews loads $loads]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set key $i.$j
                switch -glob -- $name {
                    cell_* - *_transition {
                        set value [expr {[dict get $results $name.$key] * 1e9}]
                        if {$value <= 0} {
                            return -code error "char: $cell $name at $key is $value ns"
                        }
                    }
                    *_power {
                        set edge [lindex [split $name _] 0]
                        set window [dict get $results window.$key]
                        set charge [expr {-[dict get $results q_$edge.$key]}]
                        set leak [expr {-[dict get $results l_$edge.$key]}]
                        set energy [expr {$vdd * ($charge - $leak * $window)}]
                        if {$edge eq "rise"} {
                            set energy [expr {$energy - [lindex $loads $j] * 1e-12 * $vdd * $vdd}]
                        }
                        # pJ
                        set value [expr {$energy * 1e12}]
                    }
                }
                lappend row [format %.6g $value]
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    return $tables
}

proc ::comb::arc_keys {cell} {
    set keys {}
    set ni [llength [::grid::slews $cell]]
    set nj [llength [::grid::loads $cell]]
    for {set i 0} {$i < $ni} {incr i} {
        for {set j 0} {$j < $nj} {incr j} {
            foreach name {cell_rise cell_fall rise_transition fall_transition q_rise q_fall l_rise l_fall window} {
                lappend keys $name.$i.$j
            }
        }
    }
    return $keys
}

# leakage in each input state, and each input's capacitance by charge over swing
proc ::comb::static_deck {cell corner netlist ports inputs outputs} {
    set vdd [dict get [::corners::get $corner] vdd]
    if {[llength $inputs] != 1} {
        return -code error "char: $cell has [llength $inputs] inputs; this characteriser drives one"
    }
    set deck [fixture $cell $corner $netlist $ports]
    append deck "\n"
    set slew [lindex [::grid::slews $cell] 2]
    set ramp [expr {$slew / 0.6}]
    set load [lindex [::grid::loads $cell] 2]
    foreach pin $inputs {
        append deck "vin_[node $pin] [node $pin] 0 dc 0 pwl(0 0 0.2n 0 [::spice::num [expr {0.2 + $ramp}]]n $vdd 3n $vdd [::spice::num [expr {3 + $ramp}]]n 0)\n"
    }
    foreach pin $outputs {
        append deck "cload_[node $pin] [node $pin] 0 [::spice::num $load]p\n"
    }
    append deck ".control\n"
    set count [llength $inputs]
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set index 0
        foreach pin $inputs {
            set level [expr {($state >> $index) & 1}]
            append deck "alter vin_[node $pin] dc=[expr {$level ? $vdd : 0}]\n"
            incr index
        }
        # every source's power counts, the inputs' gate leakage too
        append deck "op\nlet power = -[::spice::num $vdd] * vvdd#branch"
        set index 0
        foreach pin $inputs {
            if {($state >> $index) & 1} {
                append deck " - [::spice::num $vdd] * vin_[node $pin]#branch"
            }
            incr index
        }
        append deck "\necho RESULT leak.$state \$&power\n"
    }
    foreach pin $inputs {
        append deck "tran 1p 6n 0 5p\n"
        append deck "meas tran qr integ i(vin_[node $pin]) from=0.1n to=2.9n\n"
        append deck "meas tran qf integ i(vin_[node $pin]) from=2.9n to=5.9n\n"
        append deck "echo RESULT cap_rise.$pin \$&qr\n"
        append deck "echo RESULT cap_fall.$pin \$&qf\n"
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# leakage in each input state ({when pW ...}) and pin capacitance (pF) from
# the log of static_deck
proc ::comb::static_data {cell corner log inputs} {
    set vdd [dict get [::corners::get $corner] vdd]
    set static [::spice::results $log \
        [concat {*}[lmap pin $inputs {list cap_rise.$pin cap_fall.$pin}]] "$cell static at $corner"]
    set count [llength $inputs]
    set leakage {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set when {}
        set index 0
        foreach pin $inputs {
            lappend when [expr {($state >> $index) & 1 ? $pin : "!$pin"}]
            incr index
        }
        if {![dict exists $static leak.$state]} {
            return -code error "char: $cell static at $corner: no leakage for state $state"
        }
        set watts [dict get $static leak.$state]
        lappend leakage [join $when &] [format %.6g [expr {$watts * 1e12}]]
    }

    set pins [dict create]
    foreach pin $inputs {
        set rise [expr {abs([dict get $static cap_rise.$pin]) / $vdd * 1e12}]
        set fall [expr {abs([dict get $static cap_fall.$pin]) / $vdd * 1e12}]
        dict set pins $pin [dict create direction input \
            capacitance [format %.6g [expr {($rise + $fall) / 2}]] \
            rise_capacitance [format %.6g $rise] fall_capacitance [format %.6g $fall]]
    }
    return [dict create leakage $leakage pins $pins]
}
