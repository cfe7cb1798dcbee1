# pulsed latches: clock to output tables, setup, hold and pulse width by
# search, pin capacitance, energy and leakage

namespace eval ::seq {
    # the storage node of each cell, which holds the inverse of Q
    variable storage {}

    # batch runs open with a fast clock pulse at this time (ns), which
    # loads the latch with the initial D
    variable prelim 0.1
    variable fast 0.02

    # search range about the clock edge (ns); a hold with a 1 ns D slew
    # at slow_1p08V_125C lies past 1 ns
    variable limit 2.0

    # pass limits for clock to Q pushout and for Q's distance from its
    # rail, as shares
    variable pushout 0.05
    variable swing 0.1

    # bisection brackets and step counts
    variable cold {setup {0.0 0.2} hold {0.15 0.2} pulse_high {0.2 0.15} pulse_low {0.2 0.15}}
    variable cold_steps 8
    variable warm_half 0.015
    variable warm_per_slew 0.25
    variable warm_steps 6
    variable widenings 4

    # largest timesteps (ns)
    variable trial_step 0.02
    variable deck_step 0.01
}

proc ::seq::vdd {corner} {
    return [dict get [::corners::get $corner] vdd]
}

# waveforms

# {time level ...} (ns, V) of straight ramps at EDGES, {time ramp} pairs
# timed at the 50 % point, with the level alternating from START
proc ::seq::pwl {start vdd edges} {
    set level $start
    set points [list 0.0 [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge time ramp
        set begin [expr {$time - $ramp / 2.0}]
        set end [expr {$time + $ramp / 2.0}]
        set from [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        set to [expr {$level * $vdd}]
        lassign [lrange $points end-3 end] before_t before_v last_t last_v
        if {$begin > $last_t} {
            lappend points $begin $from $end $to
            continue
        }
        # a pulse narrower than its ramps peaks where the two ramps meet
        set rise [expr {$last_t - $before_t}]
        if {[llength $points] < 4 || $begin <= $before_t || $rise <= 0} {
            return -code error "char: edges at $before_t and $time ns leave no pulse"
        }
        set meet [expr {($rise * $ramp + $before_t * $ramp + $begin * $rise) / ($rise + $ramp)}]
        set peak [expr {$before_v + ($last_v - $before_v) * ($meet - $before_t) / $rise}]
        set points [lreplace $points end-1 end $meet $peak]
        lappend points $end $to
    }
    return $points
}

proc ::seq::pwl_text {points} {
    set words {}
    foreach {time level} $points {
        lappend words [::spice::num $time]n [::spice::num $level]
    }
    return [join $words " "]
}

# first time after AFTER at which VALUES pass LEVEL going DIRECTION (rise
# or fall), interpolated as ngspice's meas does, or empty
proc ::seq::crossing {times values level direction after} {
    set last_t {}
    foreach time $times value $values {
        if {$last_t ne {} && $time > $after} {
            if {$direction eq "rise"} {
                set crossed [expr {$last_v < $level && $value >= $level}]
            } else {
                set crossed [expr {$last_v > $level && $value <= $level}]
            }
            if {$crossed} {
                return [expr {$last_t + ($level - $last_v) * ($time - $last_t) / ($value - $last_v)}]
            }
        }
        set last_t $time
        set last_v $value
    }
    return {}
}

proc ::seq::value_at {times values at} {
    set last_t {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$last_t eq {} || $time == $at} {
                return $value
            }
            return [expr {$last_v + ($value - $last_v) * ($at - $last_t) / ($time - $last_t)}]
        }
        set last_t $time
        set last_v $value
    }
    # the run ends within a picosecond of its stop time
    if {$last_t ne {} && $at - $last_t <= 1e-3} {
        return $last_v
    }
    return -code error "char: no waveform at $at ns"
}

# largest distance from RAIL between FROM and TO
proc ::seq::deviation {times values from to rail} {
    set worst 0.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set worst [expr {max($worst, abs($value - $rail))}]
        }
    }
    return $worst
}

# time (ns), ck, d and q from wrdata with a single time column
proc ::seq::read_wave {file end} {
    if {![file readable $file]} {
        return -code error "char: ngspice wrote no waveform $file"
    }
    set wave [dict create time {} ck {} d {} q {}]
    foreach line [split [::irloop::read_file $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 4} {
            return -code error "char: $file has a line of [llength $words] fields"
        }
        foreach word $words {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                return -code error "char: $file has '$word' where a number belongs"
            }
        }
        lassign $words time ck d q
        dict lappend wave time [expr {$time * 1e9}]
        dict lappend wave ck $ck
        dict lappend wave d $d
        dict lappend wave q $q
    }
    set times [dict get $wave time]
    if {[llength $times] < 10 || [lindex $times end] < $end - 1e-3} {
        return -code error "char: $file ends before $end ns"
    }
    return $wave
}

# trial layouts

# clock and data edges of a setup or hold trial, and its stop time. A
# session starts from the stored value that its deck sets with .ic, so no
# clock pulse has to load it.
proc ::seq::constraint_layout {kind edge corner ck_slew d_slew load x} {
    variable limit
    set k [::corners::slowness $corner]
    set rc [expr {$ck_slew / 0.6}]
    set rd [expr {$d_slew / 0.6}]
    set clock [expr {0.15 + $limit + $rd + $rc / 2.0}]
    if {$kind eq "setup"} {
        set change [expr {$clock - $x}]
    } else {
        set change [expr {$clock + $x}]
    }
    set tail [expr {(1.0 + 20.0 * $load) * $k}]
    set end [expr {max($clock + $rc / 2.0, $change + $rd / 2.0) + $tail}]
    return [dict create kind $kind start [expr {$edge eq "rise" ? 0 : 1}] \
        ck_start 0 ck [list [list $clock $rc]] d [list [list $change $rd]] \
        clock $clock ramp $rc end $end]
}

# two captures, a 1 then a 0, each through one high pulse or one low gap
# of WIDTH, with LOAD (pF) on Q
proc ::seq::pulse_layout {kind corner ck_slew width load} {
    variable fast
    set k [::corners::slowness $corner]
    set rc [expr {$ck_slew / 0.6}]
    set settle [expr {(1.0 + 20.0 * $load) * $k}]
    set first [expr {1.2 + $rc / 2.0}]
    set change [expr {$first + $width + $rc / 2.0 + $settle}]
    set second [expr {$change + 1.0}]
    set end [expr {$second + $width + $rc / 2.0 + $settle}]
    set ck {}
    foreach at [list $first $second] {
        lappend ck [list $at $rc] [list [expr {$at + $width}] $rc]
    }
    return [dict create kind $kind start 0 ck_start [expr {$kind eq "pulse_low"}] ck $ck \
        d [list [list 0.2 $fast] [list $change $fast]] end $end load $load \
        checks [list {0.15 0} [list [expr {$change - 0.05}] 1] [list $end 0]]]
}

# verdicts

# clock to Q of a capture and whether Q keeps the new value. With a
# REFERENCE, a trial pushed out past it fails.
proc ::seq::setup_verdict {wave layout vdd {reference {}}} {
    variable pushout
    variable swing
    set times [dict get $wave time]
    set q [dict get $wave q]
    set half [expr {$vdd / 2.0}]
    set from [expr {[dict get $layout clock] - [dict get $layout ramp] / 2.0}]
    set clock [crossing $times [dict get $wave ck] $half rise [expr {$from - 1e-6}]]
    if {$clock eq {}} {
        return -code error "char: the clock never rose in a setup trial"
    }
    set new [expr {1 - [dict get $layout start]}]
    if {abs([value_at $times $q $from] - (1 - $new) * $vdd) > $swing * $vdd} {
        return -code error "char: Q did not hold its initial value up to the clock edge"
    }
    set direction [expr {$new ? "rise" : "fall"}]
    set back [expr {$new ? "fall" : "rise"}]
    set arrival [crossing $times $q $half $direction $from]
    if {$arrival eq {}} {
        return [dict create pass 0 delay {} why "Q never switched"]
    }
    set delay [expr {$arrival - $clock}]
    if {[crossing $times $q $half $back $arrival] ne {}} {
        return [dict create pass 0 delay $delay why "Q switched back"]
    }
    set final [value_at $times $q [dict get $layout end]]
    if {abs($final - $new * $vdd) > $swing * $vdd} {
        return [dict create pass 0 delay $delay why "Q ended at $final V"]
    }
    if {$reference ne {} && $delay > (1.0 + $pushout) * $reference} {
        return [dict create pass 0 delay $delay why "pushed out"]
    }
    return [dict create pass 1 delay $delay why ""]
}

# a hold trial captures D's first value, and passes when Q settles within
# the swing of it and then moves by no more than the swing, though D
# changes back after the clock
proc ::seq::hold_verdict {wave layout vdd} {
    variable swing
    set from [expr {[dict get $layout clock] - [dict get $layout ramp] / 2.0}]
    set rail [expr {[dict get $layout start] * $vdd}]
    set settled {}
    foreach time [dict get $wave time] value [dict get $wave q] {
        if {$time >= $from && abs($value - $rail) <= $swing * $vdd} {
            set settled $time
            break
        }
    }
    if {$settled eq {}} {
        return [dict create pass 0 moved {} why "Q never took the new value"]
    }
    set moved [deviation [dict get $wave time] [dict get $wave q] $settled [dict get $layout end] $rail]
    return [dict create pass [expr {$moved <= $swing * $vdd}] moved $moved why ""]
}

proc ::seq::pulse_verdict {wave layout vdd} {
    variable swing
    foreach check [dict get $layout checks] {
        lassign $check at level
        set value [value_at [dict get $wave time] [dict get $wave q] $at]
        if {abs($value - $level * $vdd) > $swing * $vdd} {
            return [dict create pass 0 why "Q at $value V at $at ns"]
        }
    }
    return [dict create pass 1 why ""]
}

# bisection

# the least X at which TRIAL passes, passes lying above failures. The
# bracket GUESS +- HALF is checked at both ends. An end on the wrong side
# moves the bracket past it with twice its span, at most WIDENINGS times,
# and each move adds one step. Returns {value trials widened}.
proc ::seq::search {trial guess half steps low high {widenings 4}} {
    set lo [expr {max($low, $guess - $half)}]
    set hi [expr {min($high, $guess + $half)}]
    set span [expr {$hi - $lo}]
    if {$span <= 0} {
        return -code error "char: search bracket $lo to $hi is empty"
    }
    set trials 0
    set widened 0

    # upper end must pass
    set moved 0
    while {1} {
        incr trials
        if {[{*}$trial $hi]} {
            break
        }
        if {$widened == $widenings || $hi >= $high} {
            return -code error "char: no pass up to [::spice::num $hi] (widenings: $widened)"
        }
        set lo $hi
        set span [expr {2.0 * $span}]
        set hi [expr {min($high, $lo + $span)}]
        incr widened
        set moved 1
    }

    # lower end must fail
    if {!$moved} {
        while {1} {
            incr trials
            if {![{*}$trial $lo]} {
                break
            }
            if {$widened == $widenings || $lo <= $low} {
                return -code error "char: still a pass down to [::spice::num $lo] (widenings: $widened)"
            }
            set hi $lo
            set span [expr {2.0 * $span}]
            set lo [expr {max($low, $hi - $span)}]
            incr widened
        }
    }

    for {set step 0} {$step < $steps + $widened} {incr step} {
        set middle [expr {($lo + $hi) / 2.0}]
        incr trials
        if {[{*}$trial $middle]} {
            set hi $middle
        } else {
            set lo $middle
        }
    }
    return [list $hi $trials $widened]
}

# grid points in an order where each follows a neighbour
proc ::seq::snake {rows columns} {
    set order {}
    for {set i 0} {$i < $rows} {incr i} {
        set js {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend js $j
        }
        if {$i % 2} {
            set js [lreverse $js]
        }
        foreach j $js {
            lappend order [list $i $j]
        }
    }
    return $order
}

# bracket and steps for a point, from the point before it
proc ::seq::start {kind previous slews} {
    variable cold
    variable cold_steps
    variable warm_half
    variable warm_per_slew
    variable warm_steps
    if {$previous eq {}} {
        lassign [dict get $cold $kind] guess half
        return [list $guess $half $cold_steps]
    }
    lassign $previous value old_slews
    set moved 0.0
    foreach a $old_slews b $slews {
        set moved [expr {$moved + abs($a - $b)}]
    }
    return [list $value [expr {$warm_half + $warm_per_slew * $moved}] $warm_steps]
}

# search sessions

# the cell with its clock, data and load, whose sources each trial alters.
# A STATE sets the stored value through the storage node, which holds the
# inverse of Q.
proc ::seq::fixture {cell corner netlist ports load {state {}}} {
    variable storage
    set deck [::comb::fixture $cell $corner $netlist $ports]
    append deck "\nvck ck 0 pwl(0 0 1n 0)\nvd d 0 pwl(0 0 1n 0)\n"
    append deck "cload q 0 [::spice::num $load]p\n"
    if {$state ne {}} {
        set node [string tolower [dict get $storage $cell]]
        append deck ".ic v(xdut.$node)=[::spice::num [expr {(1 - $state) * [vdd $corner]}]]\n"
    }
    return $deck
}

proc ::seq::simulate {channel vdd layout} {
    variable trial_step
    file delete -force trial.txt
    set end [dict get $layout end]
    set commands {}
    if {[dict exists $layout load]} {
        lappend commands "alter cload c=[::spice::num [dict get $layout load]]p"
    }
    ::spice::ask $channel [list {*}$commands \
        "alter vck pwl = \[ [pwl_text [pwl [dict get $layout ck_start] $vdd [dict get $layout ck]]] \]" \
        "alter vd pwl = \[ [pwl_text [pwl [dict get $layout start] $vdd [dict get $layout d]]] \]" \
        "tran 2p [::spice::num $end]n 0 [::spice::num $trial_step]n" \
        "wrdata trial.txt v(ck) v(d) v(q)" \
        "destroy all"]
    return [read_wave trial.txt $end]
}

# one trial of a search, 1 for a pass
proc ::seq::trial {run context x} {
    dict with context {}
    if {$kind in {setup hold}} {
        set layout [constraint_layout $kind $edge $corner $ck_slew $d_slew $load $x]
    } else {
        set layout [pulse_layout $kind $corner $ck_slew $x $load]
    }
    set wave [{*}$run $layout]
    switch -- $kind {
        setup   { set verdict [setup_verdict $wave $layout $vdd $reference] }
        hold    { set verdict [hold_verdict $wave $layout $vdd] }
        default { set verdict [pulse_verdict $wave $layout $vdd] }
    }
    puts "TRIAL $kind $edge [::spice::num $x] pass=[dict get $verdict pass] [dict remove $verdict pass]"
    return [dict get $verdict pass]
}

# every search of one kind and edge, printed as RESULT lines in seconds
proc ::seq::session {plan run} {
    variable limit
    variable widenings
    dict with plan {}
    if {$kind ni {setup hold pulse_high pulse_low}} {
        return -code error "char: unknown search kind '$kind'"
    }
    set vdd [vdd $corner]
    set context [dict create kind $kind edge $edge corner $corner vdd $vdd load $load \
        ck_slew {} d_slew {} reference {}]
    set clock_slews [::grid::clock_constraint_slews $cell]
    set previous {}
    set references {}
    if {$kind in {setup hold}} {
        set data_slews [::grid::constraint_slews $cell]
        foreach point [snake [llength $data_slews] [llength $clock_slews]] {
            lassign $point i j
            set slews [list [lindex $data_slews $i] [lindex $clock_slews $j]]
            dict set context d_slew [lindex $slews 0]
            dict set context ck_slew [lindex $slews 1]
            # a settled D gives the same clock to Q at every D slew
            if {$kind eq "setup" && ![dict exists $references $j]} {
                set layout [constraint_layout setup $edge $corner [lindex $slews 1] [lindex $slews 0] $load $limit]
                set verdict [setup_verdict [{*}$run $layout] $layout $vdd]
                if {![dict get $verdict pass]} {
                    return -code error "char: $cell misses a settled D at clock slew $j: [dict get $verdict why]"
                }
                dict set references $j [dict get $verdict delay]
                puts "RESULT reference_$edge.$j [::spice::num [expr {[dict get $verdict delay] * 1e-9}]]"
            }
            if {$kind eq "setup"} {
                dict set context reference [dict get $references $j]
            }
            lassign [start $kind $previous $slews] guess half steps
            if {[catch {search [list ::seq::trial $run $context] $guess $half $steps \
                    -$limit $limit $widenings} found]} {
                return -code error "$found ($kind $edge at $i.$j)"
            }
            lassign $found value trials widened
            puts "RESULT ${kind}_$edge.$i.$j [::spice::num [expr {$value * 1e-9}]]"
            puts "SEARCH ${kind}_$edge.$i.$j trials=$trials widened=$widened"
            set previous [list $value $slews]
        }
    } else {
        dict set context d_slew 0
        set loads [pulse_loads $cell]
        set j 0
        foreach slew $clock_slews {
            dict set context ck_slew $slew
            set check [list ::seq::pulse_check $run $context]
            set find [list ::seq::pulse_search $run $context $kind $j $slew $previous]
            if {[catch {widest $loads $check $find} found]} {
                return -code error $found
            }
            lassign $found worst total
            puts "RESULT $kind.$j [::spice::num [expr {$worst * 1e-9}]]"
            puts "SEARCH $kind.$j trials=$total"
            set previous [list $worst [list $slew]]
            incr j
        }
    }
}

# the least pulse widths are searched at max_capacitance and at the
# lightest load, then tried at each load between and searched again where
# that width no longer writes Q. CP3L_X1 needs the widest pulse at the
# heaviest load and TGPL_X1 at the lightest.
proc ::seq::pulse_loads {cell} {
    set loads [::grid::loads $cell]
    return [list [lindex $loads end] [lindex $loads 0] {*}[lreverse [lrange $loads 1 end-1]]]
}

# the greatest least width over LOADS, in their order: FIND {load
# previous} searches the first load and gives {value trials widened}, and
# CHECK {load width} tries each other load at the greatest width so far,
# which it must pass or be searched too. Returns {width trials}.
proc ::seq::widest {loads check find} {
    set worst {}
    set total 0
    foreach load $loads {
        if {$worst ne {}} {
            incr total
            if {[{*}$check $load $worst]} {
                continue
            }
        }
        lassign [{*}$find $load $worst] value trials widened
        incr total $trials
        if {$worst eq {} || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        return -code error "char: no load to search the least pulse width at"
    }
    return [list $worst $total]
}

proc ::seq::pulse_check {run context load width} {
    dict set context load $load
    return [trial $run $context $width]
}

# a load that missed the greatest width so far starts its search there
proc ::seq::pulse_search {run context kind j slew previous load worst} {
    variable limit
    variable widenings
    dict set context load $load
    if {$worst ne {}} {
        set previous [list $worst [list $slew]]
    }
    lassign [start $kind $previous [list $slew]] guess half steps
    if {[catch {search [list ::seq::trial $run $context] $guess $half $steps \
            0.005 $limit $widenings} found]} {
        return -code error "$found ($kind at $j, [::spice::num $load] pF)"
    }
    lassign $found value trials widened
    puts "SEARCH $kind.$j at [::spice::num $load] pF: [::spice::num $value] ns, trials=$trials widened=$widened"
    return $found
}

# search sessions of a corner, as name, kind, edge, load on Q and the
# value stored in Q. A setup trial starts from D's first value. A hold
# trial captures that value, over the other one and over itself, because
# a conditional latch whose Q already equals D keeps its pulse open until
# the window ends and takes a late D inside it.
proc ::seq::searches {cell} {
    set loads [::grid::loads $cell]
    set light [lindex $loads 0]
    set heavy [lindex $loads end]
    set found {}
    foreach edge {rise fall} {
        set first [expr {$edge eq "fall"}]
        lappend found setup_$edge setup $edge $heavy $first
    }
    foreach edge {rise fall} {
        set first [expr {$edge eq "fall"}]
        lappend found hold_${edge}_other hold $edge $light [expr {1 - $first}] \
            hold_${edge}_same hold $edge $light $first
    }
    lappend found pulse_high pulse_high - $heavy 0 pulse_low pulse_low - $heavy 0
    return $found
}

# RESULTS with the later value of each hold in MORE, both {key seconds}
# over the same keys
proc ::seq::later_holds {results more} {
    if {[lsort [dict keys $results]] ne [lsort [dict keys $more]]} {
        return -code error "char: the hold searches of the two stored values cover different points"
    }
    dict for {key value} $more {
        dict set results $key [expr {max([dict get $results $key], $value)}]
    }
    return $results
}

proc ::seq::search_keys {cell kind edge} {
    set keys {}
    if {$kind in {setup hold}} {
        set name ${kind}_$edge
        foreach point [snake [llength [::grid::constraint_slews $cell]] \
                [llength [::grid::clock_constraint_slews $cell]]] {
            lappend keys $name.[join $point .]
        }
    } else {
        for {set j 0} {$j < [llength [::grid::clock_constraint_slews $cell]]} {incr j} {
            lappend keys $kind.$j
        }
    }
    return $keys
}

# batch runs

# clock to Q arcs of one clock slew at every load
proc ::seq::arc_deck {cell corner netlist ports i} {
    variable prelim
    variable fast
    variable deck_step
    set vdd [vdd $corner]
    set k [::corners::slowness $corner]
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set ramp [expr {[lindex [::grid::clock_slews $cell] $i] / 0.6}]
    set deck [fixture $cell $corner $netlist $ports [lindex [::grid::loads $cell] 0]]
    append deck ".control\n"
    set j 0
    foreach load [::grid::loads $cell] {
        set settle [expr {(1.0 + 25.0 * $load) * $k + 2.0 * $ramp}]
        set quiet [expr {$prelim + 1.0 * $k}]
        set first [expr {$quiet + 1.0}]
        set open1 [expr {$first - $ramp / 2.0}]
        set close1 [expr {$open1 + $ramp + $settle}]
        set change [expr {$close1 + $ramp + 0.5 * $k}]
        set second [expr {$change + 1.0}]
        set open2 [expr {$second - $ramp / 2.0}]
        set stop [expr {$open2 + $ramp + $settle}]
        set ck [pwl 0 $vdd [list [list $prelim $fast] [list [expr {$prelim + 0.5 * $k}] $fast] \
            [list $first $ramp] [list [expr {$close1 + $ramp / 2.0}] $ramp] [list $second $ramp]]]
        set d [pwl 0 $vdd [list [list $quiet $fast] [list $change $fast]]]
        set key $i.$j
        set tag ${i}_$j
        append deck "alter cload c=[::spice::num $load]p\n"
        append deck "alter vck pwl = \[ [pwl_text $ck] \]\n"
        append deck "alter vd pwl = \[ [pwl_text $d] \]\n"
        append deck "tran 2p [::spice::num $stop]n 0 [::spice::num $deck_step]n\n"
        foreach {edge open close} [list rise $open1 $close1 fall $open2 $stop] {
            set td "td=[::spice::num $open]n"
            append deck "meas tran d_${edge}_$tag trig v(ck) val=$half $td rise=1 targ v(q) val=$half $td $edge=1\n"
            if {$edge eq "rise"} {
                append deck "meas tran s_${edge}_$tag trig v(q) val=$low $td rise=1 targ v(q) val=$high $td rise=1\n"
            } else {
                append deck "meas tran s_${edge}_$tag trig v(q) val=$high $td fall=1 targ v(q) val=$low $td fall=1\n"
            }
            set tail [expr {$close - 0.1 * $settle}]
            append deck "meas tran q_${edge}_$tag integ i(vvdd) from=[::spice::num $open]n to=[::spice::num $close]n\n"
            append deck "meas tran l_${edge}_$tag avg i(vvdd) from=[::spice::num $tail]n to=[::spice::num $close]n\n"
            append deck "echo RESULT cell_$edge.$key \$&d_${edge}_$tag\n"
            append deck "echo RESULT ${edge}_transition.$key \$&s_${edge}_$tag\n"
            append deck "echo RESULT q_$edge.$key \$&q_${edge}_$tag\n"
            append deck "echo RESULT l_$edge.$key \$&l_${edge}_$tag\n"
        }
        append deck "echo RESULT window.$key [::spice::num [expr {($close1 - $open1) * 1e-9}]]\n"
        append deck "destroy all\n"
        incr j
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc ::seq::arc_keys {cell i} {
    set keys {}
    for {set j 0} {$j < [llength [::grid::loads $cell]]} {incr j} {
        foreach name {cell_rise cell_fall rise_transition fall_transition q_rise q_fall l_rise l_fall window} {
            lappend keys $name.$i.$j
        }
    }
    return $keys
}

proc ::seq::when {state} {
    set terms {}
    foreach pin {CK D Q} bit [split $state ""] {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# leakage with the stored value STATE under each CK and D, each from its
# own bias point. A transient that had just loaded the value still drew
# several nA a nanosecond later, some twenty times the leakage.
proc ::seq::leakage_deck {cell corner netlist ports state} {
    set vdd [vdd $corner]
    set deck [fixture $cell $corner $netlist $ports [lindex [::grid::loads $cell] 0] $state]
    append deck ".control\n"
    foreach ck {0 1} {
        foreach d {0 1} {
            set name $ck$d$state
            append deck "alter vck pwl = \[ 0n [expr {$ck * $vdd}] 1n [expr {$ck * $vdd}] \]\n"
            append deck "alter vd pwl = \[ 0n [expr {$d * $vdd}] 1n [expr {$d * $vdd}] \]\n"
            append deck "tran 10p 1n 0 50p\n"
            foreach {tag source} {dd vvdd ck vck d vd} {
                append deck "meas tran ${tag}_$name avg i($source) from=0.5n to=1n\n"
            }
            append deck "meas tran q_$name find v(q) at=1n\n"
            append deck "let leak_$name = -$vdd * (dd_$name + $ck * ck_$name + $d * d_$name)\n"
            append deck "echo RESULT leak.$name \$&leak_$name\n"
            append deck "echo RESULT level.$name \$&q_$name\n"
            append deck "destroy all\n"
        }
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc ::seq::leakage_keys {state} {
    set keys {}
    foreach ck {0 1} {
        foreach d {0 1} {
            lappend keys leak.$ck$d$state level.$ck$d$state
        }
    }
    return $keys
}

# {when pW ...} in CK, D, Q order, refused where Q lost the value set
proc ::seq::leakage {cell corner results} {
    variable swing
    set vdd [vdd $corner]
    set leakage {}
    foreach state {000 001 010 011 100 101 110 111} {
        set level [dict get $results level.$state]
        if {abs($level - [string index $state 2] * $vdd) > $swing * $vdd} {
            return -code error "char: $cell lost its stored value in leakage state [when $state] (Q at $level V)"
        }
        lappend leakage [when $state] [format %.6g [expr {[dict get $results leak.$state] * 1e12}]]
    }
    return $leakage
}

proc ::seq::pins_deck {cell corner netlist ports} {
    variable prelim
    variable fast
    variable deck_step
    set vdd [vdd $corner]
    set k [::corners::slowness $corner]
    set deck [fixture $cell $corner $netlist $ports [lindex [::grid::loads $cell] 0]]
    append deck ".control\n"

    # D toggled with CK low, then CK toggled with D low and with D high.
    # The first edge waits a whole settling time after the falling CK,
    # because the phase generator of CP3L_X1 at the slow corner was still
    # settling half of it later and gave the first D edge 2.3 fJ of its own
    set settle [expr {1.0 * $k}]
    foreach pin {D CK} {
        set start [expr {$prelim + 0.5 * $k + $settle + 0.2}]
        if {$pin eq "D"} {
            set slews [::grid::slews $cell]
            set levels {0}
        } else {
            set slews [::grid::clock_slews $cell]
            set levels {0 1}
        }
        set ck [list [list $prelim $fast] [list [expr {$prelim + 0.5 * $k}] $fast]]
        set d {}
        set at $start
        set measures {}
        foreach level $levels {
            if {$level} {
                # load a 1 with fast edges before the second series
                lappend d [list [expr {$at + 0.1}] $fast]
                lappend ck [list [expr {$at + 0.5 * $k}] $fast] [list [expr {$at + 1.0 * $k}] $fast]
                set at [expr {$at + 2.0 * $k}]
            }
            set i 0
            foreach slew $slews {
                set ramp [expr {$slew / 0.6}]
                foreach edge {rise fall} {
                    set open $at
                    set close [expr {$at + 2.0 * $ramp + $settle}]
                    if {$pin eq "D"} {
                        lappend d [list [expr {$open + $ramp / 2.0}] $ramp]
                    } else {
                        lappend ck [list [expr {$open + $ramp / 2.0}] $ramp]
                    }
                    lappend measures $level $i $edge $open $close
                    set at $close
                }
                incr i
            }
        }
        append deck "alter vck pwl = \[ [pwl_text [pwl 0 $vdd $ck]] \]\n"
        append deck "alter vd pwl = \[ [pwl_text [pwl 0 $vdd $d]] \]\n"
        append deck "tran 2p [::spice::num [expr {$at + 0.01}]]n 0 [::spice::num $deck_step]n\n"
        set source [expr {$pin eq "D" ? "vd" : "vck"}]
        set p [string tolower $pin]
        foreach {level i edge open close} $measures {
            set tag ${p}_${level}_${i}_$edge
            set key $pin.$level.$i.$edge
            set span "from=[::spice::num $open]n to=[::spice::num $close]n"
            set tail "from=[::spice::num [expr {$close - 0.1 * $settle}]]n to=[::spice::num $close]n"
            append deck "meas tran q_$tag integ i(vvdd) $span\n"
            append deck "meas tran l_$tag avg i(vvdd) $tail\n"
            append deck "meas tran c_$tag integ i($source) $span\n"
            append deck "echo RESULT q.$key \$&q_$tag\n"
            append deck "echo RESULT l.$key \$&l_$tag\n"
            append deck "echo RESULT c.$key \$&c_$tag\n"
            append deck "echo RESULT window.$key [::spice::num [expr {($close - $open) * 1e-9}]]\n"
        }
        append deck "destroy all\n"
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc ::seq::pins_keys {cell} {
    set keys {}
    foreach pin {D CK} slews [list [::grid::slews $cell] [::grid::clock_slews $cell]] levels {{0} {0 1}} {
        foreach level $levels {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                foreach edge {rise fall} {
                    foreach name {q l c window} {
                        lappend keys $name.$pin.$level.$i.$edge
                    }
                }
            }
        }
    }
    return $keys
}

# pin capacitance (pF) at the middle slew, and energy per edge (pJ) less
# leakage, averaged over the stored values
proc ::seq::pins_tables {cell corner results} {
    set vdd [vdd $corner]
    set pins [dict create]
    set energy [dict create]
    foreach pin {D CK} slews [list [::grid::slews $cell] [::grid::clock_slews $cell]] levels {{0} {0 1}} {
        set middle [expr {[llength $slews] / 2}]
        foreach edge {rise fall} {
            set charge [dict get $results c.$pin.0.$middle.$edge]
            dict set pins $pin ${edge}_capacitance [format %.6g [expr {abs($charge) / $vdd * 1e12}]]
        }
        dict set pins $pin capacitance [format %.6g [expr {([dict get $pins $pin rise_capacitance] \
            + [dict get $pins $pin fall_capacitance]) / 2.0}]]
        dict set energy $pin slews $slews
        foreach edge {rise fall} {
            set row {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set sum 0.0
                foreach level $levels {
                    set key $pin.$level.$i.$edge
                    set charge [expr {-[dict get $results q.$key]}]
                    set leak [expr {-[dict get $results l.$key]}]
                    set sum [expr {$sum + $vdd * ($charge - $leak * [dict get $results window.$key])}]
                }
                lappend row [format %.6g [expr {$sum / [llength $levels] * 1e12}]]
            }
            dict set energy $pin ${edge}_power $row
        }
    }
    return [dict create pins $pins energy $energy]
}

# constraint tables (ns), rows by D slew and columns by CK slew
proc ::seq::constraint_tables {cell kind results} {
    set data_slews [::grid::constraint_slews $cell]
    set clock_slews [::grid::clock_constraint_slews $cell]
    set tables [dict create index_1 $data_slews index_2 $clock_slews]
    foreach edge {rise fall} {
        set rows {}
        for {set i 0} {$i < [llength $data_slews]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $clock_slews]} {incr j} {
                lappend row [format %.6g [expr {[dict get $results ${kind}_$edge.$i.$j] * 1e9}]]
            }
            lappend rows $row
        }
        dict set tables ${edge}_constraint $rows
    }
    return $tables
}

proc ::seq::pulse_tables {cell results} {
    set clock_slews [::grid::clock_constraint_slews $cell]
    set tables [dict create index_1 $clock_slews]
    foreach {kind name} {pulse_high rise_constraint pulse_low fall_constraint} {
        set row {}
        for {set j 0} {$j < [llength $clock_slews]} {incr j} {
            lappend row [format %.6g [expr {[dict get $results $kind.$j] * 1e9}]]
        }
        dict set tables $name $row
    }
    return $tables
}

# the cell and its runs

# decks drive D, CK and Q by those names and set the stored value on the
# storage node NODE, which must be labelled
proc ::seq::check {cell model ports probes node} {
    variable storage
    if {[dict get $model clocked_on] ne "CK" || [dict get $model next_state] ne "D"
            || [dict keys [dict get $model outputs]] ne "Q"} {
        return -code error "char: $cell is not clocked on CK with D and Q, which this characteriser drives"
    }
    if {$node ni $probes} {
        return -code error "char: $cell has no labelled storage node $node"
    }
    dict set storage $cell $node
    foreach port {D CK Q VDD VSS} {
        if {$port ni $ports} {
            return -code error "char: the netlist of $cell has no port $port"
        }
    }
}

# {sessions runs} for one corner, each a list of run_all jobs
proc ::seq::jobs {cell corner netlist ports folder} {
    set sessions {}
    foreach {name kind edge load state} [searches $cell] {
        lappend sessions [list [file join $folder $name] \
            "[fixture $cell $corner $netlist $ports $load $state].end\n" \
            [dict create cell $cell corner $corner kind $kind edge $edge load $load]]
    }
    set runs [list [list [file join $folder pins] [pins_deck $cell $corner $netlist $ports]]]
    foreach state {0 1} {
        lappend runs [list [file join $folder leakage_$state] [leakage_deck $cell $corner $netlist $ports $state]]
    }
    for {set i 0} {$i < [llength [::grid::clock_slews $cell]]} {incr i} {
        lappend runs [list [file join $folder arc_CK_Q.$i] [arc_deck $cell $corner $netlist $ports $i]]
    }
    return [list $sessions $runs]
}

proc ::seq::cell_data {cell corner folder logs data} {
    set where "$cell at $corner"
    set toggled [pins_tables $cell $corner [::spice::results \
        [dict get $logs [file join $folder pins]] [pins_keys $cell] "$where pins"]]
    set results {}
    foreach state {0 1} {
        set results [dict merge $results [::spice::results [dict get $logs [file join $folder leakage_$state]] \
            [leakage_keys $state] "$where leakage"]]
    }
    dict set data leakage [leakage $cell $corner $results]
    dict set data ff {state IQ inverse IQN clocked_on CK next_state D}

    set caps [dict get $toggled pins]
    set clock_slews [::grid::clock_slews $cell]
    set pins [dict create]
    dict set pins D [dict merge {direction input nextstate_type data} [dict get $caps D]]
    dict set pins CK [dict merge [list direction input clock true max_transition [lindex $clock_slews end]] \
        [dict get $caps CK]]
    dict set pins Q [dict create direction output function IQ max_capacitance [lindex [::grid::loads $cell] end]]
    dict set data pins $pins

    set results {}
    for {set i 0} {$i < [llength $clock_slews]} {incr i} {
        set results [dict merge $results [::spice::results [dict get $logs [file join $folder arc_CK_Q.$i]] \
            [arc_keys $cell $i] "$where CK to Q"]]
    }
    dict set data arcs [list [dict create related CK pin Q sense non_unate type rising_edge \
        tables [::comb::arc_tables $cell $corner $results $clock_slews]]]

    set found {}
    set holds {}
    foreach {name kind edge load state} [searches $cell] {
        set results [::spice::results [dict get $logs [file join $folder $name]] \
            [search_keys $cell $kind $edge] "$where $name"]
        if {$kind eq "hold"} {
            dict lappend holds $edge $results
        } else {
            set found [dict merge $found $results]
        }
    }
    dict for {edge both} $holds {
        set found [dict merge $found [later_holds {*}$both]]
    }
    dict set data constraints [list \
        [dict create pin D related CK type setup_rising template constraint_3x3 \
            tables [constraint_tables $cell setup $found]] \
        [dict create pin D related CK type hold_rising template constraint_3x3 \
            tables [constraint_tables $cell hold $found]] \
        [dict create pin CK related CK type min_pulse_width template pulse_3 \
            tables [pulse_tables $cell $found]]]

    set energy [dict get $toggled energy]
    dict set data input_power [list \
        [dict create pin CK tables [dict get $energy CK]] \
        [dict create pin D tables [dict get $energy D]]]
    return $data
}
