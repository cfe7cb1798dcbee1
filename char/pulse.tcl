# pulse generators: both edges of every output pulse from the rising
# clock, the least clock high time, pin capacitance, energy and leakage

namespace eval ::pulse {
    # loads (pF) from an idle output through eight CSP3L inputs (12 fF) and
    # the design load of 32 minimum inverters (about 29 fF) to twice that.
    # The usual X2 grid stops at 120 fF, where the typical pulse of PGEN_X2
    # peaks at two thirds of the supply.
    variable loads {0.001 0.004 0.012 0.03 0.06}

    # least swing of a tabled pulse, as a share of the supply
    variable swing 0.9

    # largest timestep (ns)
    variable step 0.01

    # least CK high time, at the table load nearest the design load and
    # by bisection of a bracket (ns, scaled by the corner's slowness)
    variable width_load 0.03
    variable width_bracket {0.05 1.2}
    variable width_steps 10

    # a trailing edge may move by this share of its held-high time or by
    # the floor (ns), whichever is larger
    variable width_share 0.05
    variable width_floor 0.002
}

proc ::pulse::loads {} {
    variable loads
    return $loads
}

# the edge of each pulse kind that the rising clock starts
proc ::pulse::leads {} {
    return {rise_triggered_high_pulse rise rise_triggered_low_pulse fall}
}

proc ::pulse::other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# decks drive the related pin and load every output by the names of the
# model, so each must be a port of the netlist
proc ::pulse::check {cell model ports} {
    set related [dict get $model related]
    if {$related ni $ports} {
        return -code error "char: the netlist of $cell has no port $related"
    }
    if {![dict size [dict get $model outputs]]} {
        return -code error "char: $cell has no pulse outputs"
    }
    dict for {output info} [dict get $model outputs] {
        if {$output ni $ports} {
            return -code error "char: the netlist of $cell has no port $output"
        }
        set kind [dict get $info pulse_clock]
        if {![dict exists [leads] $kind]} {
            return -code error "char: $cell $output is a $kind, which this characteriser does not drive"
        }
        if {[dict get $info lead] ne [dict get [leads] $kind]} {
            return -code error "char: $cell $output is a $kind that leads with a [dict get $info lead]"
        }
    }
}

# runs

# every load at one clock slew. The clock rises from the settled low
# state, stays high well past the pulse and falls again, and the supply
# charge is taken up to the middle of the first output's pulse, after it,
# and over the falling clock.
proc ::pulse::arc_deck {cell corner netlist ports model i} {
    variable step
    set vdd [dict get [::corners::get $corner] vdd]
    set k [::corners::slowness $corner]
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set clock [::comb::node [dict get $model related]]
    set outputs [dict get $model outputs]
    set first [::comb::node [lindex [dict keys $outputs] 0]]
    set ramp [expr {[lindex [::grid::clock_slews $cell] $i] / 0.6}]

    set deck [::comb::fixture $cell $corner $netlist $ports]
    append deck "\nv$clock $clock 0 pwl(0 0 1n 0)\n"
    foreach output [dict keys $outputs] {
        set node [::comb::node $output]
        append deck "cload_$node $node 0 1f\n"
    }
    append deck ".control\n"

    set j 0
    foreach load [loads] {
        set open 0.2
        set rising [expr {$open + $ramp / 2.0}]
        set settle [expr {(1.2 + 10.0 * $load) * $k + 2.0 * $ramp}]
        set close [expr {$open + $ramp + $settle}]
        set reset [expr {1.0 * $k + 2.0 * $ramp}]
        set stop [expr {$close + $ramp + $reset}]
        set key $i.$j
        set tag ${i}_$j

        foreach output [dict keys $outputs] {
            append deck "alter cload_[::comb::node $output] c=[::spice::num $load]p\n"
        }
        set points [list 0 0 $open 0 [expr {$open + $ramp}] $vdd $close $vdd [expr {$close + $ramp}] 0]
        append deck "alter v$clock pwl = \[ [::seq::pwl_text $points] \]\n"
        append deck "tran 2p [::spice::num $stop]n 0 [::spice::num $step]n\n"

        # both edges of each pulse, from the one rising clock
        set span "from=[::spice::num $open]n to=[::spice::num $close]n"
        foreach {output info} $outputs {
            set node [::comb::node $output]
            foreach name {lead trail} {
                set edge [edge $info $name]
                append deck "meas tran d${name}_${node}_$tag trig v($clock) val=$half rise=1 targ v($node) val=$half $edge=1\n"
                if {$edge eq "rise"} {
                    append deck "meas tran s${name}_${node}_$tag trig v($node) val=$low rise=1 targ v($node) val=$high rise=1\n"
                } else {
                    append deck "meas tran s${name}_${node}_$tag trig v($node) val=$high fall=1 targ v($node) val=$low fall=1\n"
                }
                append deck "echo RESULT $name.$output.$key \$&d${name}_${node}_$tag\n"
                append deck "echo RESULT ${name}_transition.$output.$key \$&s${name}_${node}_$tag\n"
            }
            set extreme [expr {[dict get $info lead] eq "rise" ? "max" : "min"}]
            append deck "meas tran peak_${node}_$tag $extreme v($node) $span\n"
            append deck "echo RESULT peak.$output.$key \$&peak_${node}_$tag\n"
        }

        # supply charge of each half of the pulse, of the falling clock, and
        # the settled current at the end of each clock level
        append deck "let split_$tag = [::spice::num $rising]e-9 + (dlead_${first}_$tag + dtrail_${first}_$tag) / 2\n"
        set tail_high [expr {$close - 0.1 * $settle}]
        set tail_low [expr {$stop - 0.1 * $reset}]
        append deck "meas tran qlead_$tag integ i(vvdd) from=[::spice::num $open]n to=\$&split_$tag\n"
        append deck "meas tran qtrail_$tag integ i(vvdd) from=\$&split_$tag to=[::spice::num $close]n\n"
        append deck "meas tran qreset_$tag integ i(vvdd) from=[::spice::num $close]n to=[::spice::num $stop]n\n"
        append deck "meas tran lhigh_$tag avg i(vvdd) from=[::spice::num $tail_high]n to=[::spice::num $close]n\n"
        append deck "meas tran llow_$tag avg i(vvdd) from=[::spice::num $tail_low]n to=[::spice::num $stop]n\n"
        foreach {name vector} {q_lead qlead q_trail qtrail q_reset qreset l_high lhigh l_low llow} {
            append deck "echo RESULT $name.$key \$&${vector}_$tag\n"
        }
        append deck "echo RESULT split.$key \$&split_$tag\n"
        append deck "echo RESULT open.$key [::spice::num [expr {$open * 1e-9}]]\n"
        append deck "echo RESULT close.$key [::spice::num [expr {$close * 1e-9}]]\n"
        append deck "echo RESULT stop.$key [::spice::num [expr {$stop * 1e-9}]]\n"
        append deck "destroy all\n"
        incr j
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc ::pulse::arc_keys {model i} {
    set keys {}
    for {set j 0} {$j < [llength [loads]]} {incr j} {
        foreach output [dict keys [dict get $model outputs]] {
            foreach name {lead trail lead_transition trail_transition peak} {
                lappend keys $name.$output.$i.$j
            }
        }
        foreach name {q_lead q_trail q_reset l_high l_low split open close stop} {
            lappend keys $name.$i.$j
        }
    }
    return $keys
}

# least CK high time

proc ::pulse::width_bracket {corner} {
    variable width_bracket
    set k [::corners::slowness $corner]
    return [lmap end $width_bracket {expr {$end * $k}}]
}

# ngspice lines that set the vector pass to 1 when every trailing edge
# trail_NODE lies close enough to its held-high time, which the shell
# variable held_NODE holds (s). Comparisons use le, lt and gt, because
# ngspice takes < and > on a control line as redirection.
proc ::pulse::verdict {outputs} {
    variable width_share
    variable width_floor
    set floor [::spice::num [expr {$width_floor * 1e-9}]]
    set text "let pass = 1\n"
    foreach output $outputs {
        set node [::comb::node $output]
        append text "let miss = abs(trail_$node - \$held_$node)\n"
        append text "let pass = pass and ((miss le $width_share * \$held_$node) or (miss le $floor))\n"
    }
    return $text
}

# one trial with the clock high for the shell variable width (s), which
# leaves its verdict in the vector pass. A width under the ramp gives a
# clock that turns where its ramps meet, still width apart at 50 %.
proc ::pulse::width_trial {corner model ramp} {
    variable step
    set vdd [dict get [::corners::get $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set clock [::comb::node [dict get $model related]]
    set open 0.2e-9
    set ramp [::spice::num [expr {$ramp * 1e-9}]]
    set tail [::spice::num [expr {1e-9 * [::corners::slowness $corner]}]]
    set top [::spice::num [expr {$open + $ramp}]]

    set text "if \$width le $ramp\n"
    append text "let peak_time = $open + ($ramp + \$width) / 2\n"
    append text "let peak = $vdd * ($ramp + \$width) / (2 * $ramp)\n"
    append text "let fall_end = $open + \$width + $ramp\n"
    append text "alter v$clock pwl = \[ 0 0 $open 0 \$&peak_time \$&peak \$&fall_end 0 \]\n"
    append text "else\n"
    append text "let fall_start = $open + \$width\n"
    append text "let fall_end = fall_start + $ramp\n"
    append text "alter v$clock pwl = \[ 0 0 $open 0 $top $vdd \$&fall_start $vdd \$&fall_end 0 \]\n"
    append text "end\n"
    append text "let stop = fall_end + $tail\n"
    append text "tran 2p \$&stop 0 [::spice::num $step]n\n"

    # a pulse that never crosses 50 % has no trailing edge to measure
    append text "let crossed = 1\n"
    foreach {output info} [dict get $model outputs] {
        set node [::comb::node $output]
        if {[dict get $info lead] eq "rise"} {
            append text "meas tran swing_$node max v($node)\n"
            append text "let crossed = crossed and (swing_$node gt $half)\n"
        } else {
            append text "meas tran swing_$node min v($node)\n"
            append text "let crossed = crossed and (swing_$node lt $half)\n"
        }
    }
    append text "if crossed\n"
    foreach {output info} [dict get $model outputs] {
        set node [::comb::node $output]
        append text "meas tran trail_$node trig v($clock) val=$half rise=1 targ v($node) val=$half [edge $info trail]=1\n"
    }
    append text [verdict [dict keys [dict get $model outputs]]]
    append text "else\n"
    append text "let pass = 0\n"
    append text "end\n"
    return $text
}

# every clock slew at one load. Each slew takes its held-high trailing
# edges first, then both ends of the bracket, and bisects only a bracket
# whose low end fails and whose high end passes.
proc ::pulse::width_deck {cell corner netlist ports model} {
    variable step
    variable width_load
    variable width_steps
    set vdd [dict get [::corners::get $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set k [::corners::slowness $corner]
    set clock [::comb::node [dict get $model related]]
    set outputs [dict get $model outputs]
    lassign [width_bracket $corner] low high

    set deck [::comb::fixture $cell $corner $netlist $ports]
    append deck "\nv$clock $clock 0 pwl(0 0 1n 0)\n"
    foreach output [dict keys $outputs] {
        set node [::comb::node $output]
        append deck "cload_$node $node 0 [::spice::num $width_load]p\n"
    }
    append deck ".control\n"

    set i 0
    foreach slew [::grid::clock_slews $cell] {
        set ramp [expr {$slew / 0.6}]
        set open 0.2
        set stop [expr {$open + $ramp + 1.5 * $k}]

        # clock held high
        set points [list 0 0 $open 0 [expr {$open + $ramp}] $vdd]
        append deck "alter v$clock pwl = \[ [::seq::pwl_text $points] \]\n"
        append deck "tran 2p [::spice::num $stop]n 0 [::spice::num $step]n\n"
        foreach {output info} $outputs {
            set node [::comb::node $output]
            append deck "meas tran held_$node trig v($clock) val=$half rise=1 targ v($node) val=$half [edge $info trail]=1\n"
            append deck "echo RESULT held.$output.$i \$&held_$node\n"
            append deck "set held_$node = \"\$&held_$node\"\n"
        }
        append deck "destroy all\n"

        # ends of the bracket
        set trial [width_trial $corner $model $ramp]
        foreach {name end} [list low $low high $high] {
            append deck "set width = [::spice::num [expr {$end * 1e-9}]]\n"
            append deck $trial
            append deck "echo RESULT $name.$i \$&pass\n"
            append deck "set ${name}_pass = \"\$&pass\"\n"
            append deck "destroy all\n"
        }

        # bisection
        append deck "set lo = [::spice::num [expr {$low * 1e-9}]]\n"
        append deck "set hi = [::spice::num [expr {$high * 1e-9}]]\n"
        append deck "if (\$low_pass eq 0) and (\$high_pass eq 1)\n"
        append deck "repeat $width_steps\n"
        append deck "let middle = (\$lo + \$hi) / 2\n"
        append deck "set width = \"\$&middle\"\n"
        append deck $trial
        append deck "echo TRIAL $i \$width \$&pass\n"
        append deck "if pass\nset hi = \"\$width\"\nelse\nset lo = \"\$width\"\nend\n"
        append deck "destroy all\n"
        append deck "end\n"
        append deck "end\n"
        append deck "echo RESULT width.$i \$hi\n"
        incr i
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc ::pulse::width_keys {cell model} {
    set keys {}
    for {set i 0} {$i < [llength [::grid::clock_slews $cell]]} {incr i} {
        foreach output [dict keys [dict get $model outputs]] {
            lappend keys held.$output.$i
        }
        lappend keys low.$i high.$i width.$i
    }
    return $keys
}

# least CK high time (ns) at each clock slew, from a checked bracket
proc ::pulse::least_high {cell corner model results} {
    lassign [width_bracket $corner] low high
    set slews [::grid::clock_slews $cell]
    set widths {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set at "$cell at $corner, [lindex $slews $i] ns clock slew"
        foreach output [dict keys [dict get $model outputs]] {
            if {[dict get $results held.$output.$i] <= 0} {
                return -code error "char: $at: $output trails the held-high clock by\
                    [::spice::num [dict get $results held.$output.$i]] s"
            }
        }
        if {[dict get $results low.$i] != 0} {
            return -code error "char: $at: a clock high for [::spice::num $low] ns already passes,\
                so the bracket holds no least high time"
        }
        if {[dict get $results high.$i] != 1} {
            return -code error "char: $at: a clock high for [::spice::num $high] ns still moves a trailing edge,\
                so the bracket holds no least high time"
        }
        set width [expr {[dict get $results width.$i] * 1e9}]
        if {$width <= $low || $width > $high} {
            return -code error "char: $at: least high time [::spice::num $width] ns lies outside\
                [::spice::num $low] to [::spice::num $high] ns"
        }
        lappend widths [::spice::num $width]
    }
    return $widths
}

proc ::pulse::greatest {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# {folder deck} jobs of one corner: the least high time, the static run
# and one run per clock slew. The least high time is the longest run, so
# it goes first in the pool.
proc ::pulse::jobs {cell corner netlist ports model folder} {
    set outputs [dict keys [dict get $model outputs]]
    set runs [list [list [file join $folder width] [width_deck $cell $corner $netlist $ports $model]]]
    lappend runs [list [file join $folder static] \
        [::comb::static_deck $cell $corner $netlist $ports [list [dict get $model related]] $outputs]]
    for {set i 0} {$i < [llength [::grid::clock_slews $cell]]} {incr i} {
        lappend runs [list [file join $folder arcs.$i] [arc_deck $cell $corner $netlist $ports $model $i]]
    }
    return $runs
}

# tables

# delay and transition tables (ns) of both edges of every output, energy
# per output edge (pJ) and the clock's energy at its falling edge. The
# supply energy of each half of the pulse, less leakage and the C V^2 of
# every load charged in it, is shared equally by the outputs that switch
# in it, because all of them leave one window. The rising clock's own
# energy is part of those halves, so the clock pin carries the falling
# edge only.
proc ::pulse::tables {cell corner model results} {
    variable swing
    set vdd [dict get [::corners::get $corner] vdd]
    set slews [::grid::clock_slews $cell]
    set loads [loads]
    set outputs [dict get $model outputs]
    set count [dict size $outputs]
    set values [dict create]
    set reset {}

    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set key $i.$j
            set load [lindex $loads $j]

            # delays and swing of each output
            dict for {output info} $outputs {
                set lead [expr {[dict get $results lead.$output.$key] * 1e9}]
                set trail [expr {[dict get $results trail.$output.$key] * 1e9}]
                if {$lead <= 0} {
                    return -code error "char: $cell $output leads at $key by [::spice::num $lead] ns"
                }
                if {$trail <= $lead} {
                    return -code error "char: $cell $output trails at $key at [::spice::num $trail] ns,\
                        not after its lead at [::spice::num $lead] ns"
                }
                set peak [dict get $results peak.$output.$key]
                set rest [expr {[dict get $info lead] eq "rise" ? 0.0 : $vdd}]
                if {abs($peak - $rest) < $swing * $vdd} {
                    return -code error "char: $cell $output at $key swings to $peak V,\
                        short of [expr {round($swing * 100)}] % of the supply"
                }
                foreach half {lead trail} {
                    set edge [edge $info $half]
                    foreach {name kind} [list $half cell_$edge ${half}_transition ${edge}_transition] {
                        set value [expr {[dict get $results $name.$output.$key] * 1e9}]
                        if {$value <= 0} {
                            return -code error "char: $cell $output $name at $key is [::spice::num $value] ns"
                        }
                        dict set values $output $kind $i $j [format %.6g $value]
                    }
                }
            }

            # energy of each half of the pulse
            set leak [expr {-[dict get $results l_high.$key]}]
            set split [dict get $results split.$key]
            set windows [dict create lead [expr {$split - [dict get $results open.$key]}] \
                trail [expr {[dict get $results close.$key] - $split}]]
            foreach half {lead trail} {
                set charge [expr {-[dict get $results q_$half.$key]}]
                set energy [expr {$vdd * ($charge - $leak * [dict get $windows $half])}]
                dict for {output info} $outputs {
                    if {[edge $info $half] eq "rise"} {
                        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                    }
                }
                dict for {output info} $outputs {
                    dict set values $output [edge $info $half]_power $i $j \
                        [format %.6g [expr {$energy / $count * 1e12}]]
                }
            }
        }

        # the falling clock moves no output, so any load serves
        set key $i.[expr {[llength $loads] / 2}]
        set charge [expr {-[dict get $results q_reset.$key]}]
        set leak [expr {-[dict get $results l_low.$key]}]
        set window [expr {[dict get $results stop.$key] - [dict get $results close.$key]}]
        lappend reset [format %.6g [expr {$vdd * ($charge - $leak * $window) * 1e12}]]
    }

    set related [dict get $model related]
    set arcs {}
    set power {}
    dict for {output info} $outputs {
        set tables [dict create slews $slews loads $loads]
        foreach kind {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
            dict set tables $kind [rows [dict get $values $output $kind] [llength $slews] [llength $loads]]
        }
        foreach {edge sense} {rise positive_unate fall negative_unate} {
            lappend arcs [dict create related $related pin $output sense $sense type combinational_$edge \
                tables [dict filter $tables key slews loads cell_$edge ${edge}_transition]]
        }
        lappend power [dict create pin $output related $related \
            tables [dict filter $tables key slews loads rise_power fall_power]]
    }
    return [dict create arcs $arcs output_power $power \
        input_power [list [dict create pin $related tables [dict create slews $slews fall_power $reset]]]]
}

# the edge of an output in the lead or trail HALF of its pulse
proc ::pulse::edge {info half} {
    set edge [dict get $info lead]
    if {$half eq "trail"} {
        return [other $edge]
    }
    return $edge
}

# rows of a table kept as {i {j value ...} ...}
proc ::pulse::rows {cells count_i count_j} {
    set rows {}
    for {set i 0} {$i < $count_i} {incr i} {
        set row {}
        for {set j 0} {$j < $count_j} {incr j} {
            lappend row [dict get $cells $i $j]
        }
        lappend rows $row
    }
    return $rows
}

# the cell's data for the Liberty and Verilog writers
proc ::pulse::cell_data {cell corner folder logs data model} {
    set where "$cell at $corner"
    set related [dict get $model related]
    set outputs [dict get $model outputs]

    set static [::comb::static_data $cell $corner [dict get $logs [file join $folder static]] [list $related]]
    dict set data leakage [dict get $static leakage]

    set results {}
    set slews [::grid::clock_slews $cell]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set results [dict merge $results [::spice::results [dict get $logs [file join $folder arcs.$i]] \
            [arc_keys $model $i] "$where arcs"]]
    }
    set found [tables $cell $corner $model $results]

    set results [::spice::results [dict get $logs [file join $folder width]] [width_keys $cell $model] \
        "$where least high time"]
    set widths [least_high $cell $corner $model $results]

    set pins [dict create]
    dict set pins $related [dict merge [list direction input clock true max_transition [lindex $slews end] \
        min_pulse_width_high [greatest $widths]] [dict get $static pins $related]]
    dict for {output info} $outputs {
        dict set pins $output [dict create direction output pulse_clock [dict get $info pulse_clock] \
            max_capacitance [lindex [loads] end]]
    }
    dict set data pins $pins
    dict set data arcs [dict get $found arcs]
    dict set data output_power [dict get $found output_power]
    dict set data input_power [dict get $found input_power]
    return $data
}
