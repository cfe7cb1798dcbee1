# optimiser: every free group of the drawing range scaled up and down by
# the current step, on figures that an evaluator measures

namespace eval ::irloop::optimise {
    variable first_step 1.25
    variable least_step 1.02
    variable least_gain 0.005
}

proc ::irloop::optimise::energy25 {figures} {
    foreach {activity energy} [dict get $figures energy_fJ] {
        if {$activity == 25} {
            return $energy
        }
    }
    ::irloop::fail "optimise: the figures hold no energy at 25 %"
}

# E(25 %) times D^j at the first corner, in fJ ps^j
proc ::irloop::optimise::metric {figures power} {
    return [expr {[energy25 $figures] * double([dict get $figures dq_min_ps]) ** $power}]
}

# the optimiser's one comparison: a lower metric is the better
proc ::irloop::optimise::better {metric than} {
    return [expr {$metric < $than}]
}

proc ::irloop::optimise::improves {metric reference} {
    variable least_gain
    return [expr {![better [expr {$reference * (1.0 - $least_gain)}] $metric]}]
}

# the candidate that goes first; lsort is stable, so ties keep the earlier
proc ::irloop::optimise::order {one other} {
    if {[better [dict get $one metric] [dict get $other metric]]} {
        return -1
    }
    if {[better [dict get $other metric] [dict get $one metric]]} {
        return 1
    }
    return 0
}

proc ::irloop::optimise::halved {step} {
    return [expr {1.0 + ($step - 1.0) / 2.0}]
}

# every group up and down from VALUES, a step past a bound landing on it;
# a group on its bound gets no candidate past it
proc ::irloop::optimise::moves {groups values step} {
    set moves {}
    dict for {group info} $groups {
        set value [dict get $values $group]
        set most [dict get $info most]
        set least [dict get $info least]
        if {$value < $most - 1e-9} {
            lappend moves "$group up" [dict replace $values $group [expr {min($value * $step, $most)}]]
        }
        if {$value > $least + 1e-9} {
            lappend moves "$group down" [dict replace $values $group [expr {max($value / $step, $least)}]]
        }
    }
    return $moves
}

# the narrower of the start's two pulses, for the hold bound
proc ::irloop::optimise::pulse {figures} {
    set widths {}
    foreach key {pulse_rise_ps pulse_fall_ps} {
        if {[dict exists $figures $key]} {
            lappend widths [dict get $figures $key]
        }
    }
    if {![llength $widths]} {
        ::irloop::fail "optimise: the start's figures hold no pulse width"
    }
    return [tcl::mathfunc::min {*}$widths]
}

# the reason to reject a candidate on its rejection figures, or "";
# START is the start's candidate, fully measured
proc ::irloop::optimise::judge {checked start corners} {
    if {[dict exists $checked rejected]} {
        return [dict get $checked rejected]
    }
    set first [lindex $corners 0]
    foreach corner $corners {
        if {![dict exists $checked figures $corner]} {
            ::irloop::fail "optimise: no rejection figures at $corner"
        }
        set figures [dict get $checked figures $corner]
        if {[dict exists $figures rejected]} {
            return "$corner: [dict get $figures rejected]"
        }
        set reference [dict get $start checked figures $corner]
        if {$corner eq $first} {
            set reference [dict merge [dict get $start measured figures] $reference]
        }
        set hold [dict get $figures hold_ps]
        set was [dict get $reference hold_ps]
        set width [pulse $reference]
        set bound [expr {$was + $width / 4.0}]
        if {$hold > $bound + 1e-9} {
            return [format "hold at %s %.2f ps, later than the start's %.2f ps plus a quarter of its %.2f ps pulse (%.2f ps)" \
                $corner $hold $was $width $bound]
        }
    }
    return ""
}

# the search; JOB holds groups start power corners iter count sizes cache
# and an optional report command, called as {*}REPORT EVENT ROWS ?ARG?;
# EVALUATE is called as {*}EVALUATE metric CANDIDATES or {*}EVALUATE check
# CANDIDATE
proc ::irloop::optimise::search {job evaluate} {
    variable first_step
    variable least_step
    set state [dict create job $job evaluate $evaluate rows {} cache [dict get $job cache]]
    set groups [dict get $job groups]
    set corners [dict get $job corners]

    # the start, measured for the metric and the rejection rules alike
    set start [candidate state 0 0 start [dict get $job start] $first_step]
    measure_metric state [list $start]
    set start [row state 0]
    if {[dict get $start verdict] eq "rejected"} {
        finish state none
        ::irloop::fail "optimise: the start is rejected, [dict get $start reason]; every candidate of the run is rejected"
    }
    measure_check state 0
    set start [row state 0]
    set reason [judge [dict get $start checked] $start $corners]
    if {$reason ne ""} {
        set_row state 0 verdict rejected reason $reason
        finish state none
        ::irloop::fail "optimise: the start is rejected, $reason; every candidate of the run is rejected"
    }
    set_row state 0 verdict start
    set start [row state 0]
    set best 0
    tell state decided 0

    set step $first_step
    set stop iterations
    for {set iteration 1} {$iteration <= [dict get $job iter]} {incr iteration} {
        if {$step < $least_step} {
            set stop step
            break
        }
        set room [expr {[dict get $job count] - [llength [dict get $state rows]]}]
        if {$room <= 0} {
            set stop count
            break
        }

        # the moves that give new widths, at most as many as the count allows
        set point [row state $best]
        set seen [list [dict get $point key]]
        set batch {}
        set index 0
        foreach {move values} [moves $groups [dict get $point values] $step] {
            set sizes [{*}[dict get $job sizes] $values]
            set key [key $sizes]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            if {[llength $batch] >= $room} {
                break
            }
            lappend batch [candidate state $iteration [incr index] $move $values $step]
        }
        set first [llength [dict get $state rows]]
        measure_metric state $batch

        # in order of metric, the rejection set until one passes or none
        # left gains enough
        set measured {}
        for {set at $first} {$at < [llength [dict get $state rows]]} {incr at} {
            set row [row state $at]
            if {[dict get $row verdict] ne "rejected"} {
                lappend measured [dict replace $row at $at]
            }
        }
        set reference [dict get $point metric]
        set kept {}
        foreach row [lsort -command ::irloop::optimise::order $measured] {
            set at [dict get $row at]
            if {![improves [dict get $row metric] $reference]} {
                set_row state $at verdict "no gain"
                continue
            }
            if {$kept ne {}} {
                set_row state $at verdict "not checked"
                continue
            }
            measure_check state $at
            set reason [judge [dict get [row state $at] checked] $start $corners]
            if {$reason ne ""} {
                set_row state $at verdict rejected reason $reason
                continue
            }
            set_row state $at verdict kept
            set kept $at
        }
        tell state decided $first

        if {$kept ne {}} {
            set best $kept
        } else {
            set step [halved $step]
        }
    }
    finish state $stop
    return [dict create best [row state $best] rows [dict get $state rows] stop $stop step $step \
        iterations [expr {$iteration - 1}]]
}

proc ::irloop::optimise::key {sizes} {
    set words {}
    dict for {device size} $sizes {
        set text "[dict get $size w]/[dict get $size nf]"
        if {[dict exists $size l]} {
            append text /[dict get $size l]
        }
        lappend words "$device $text"
    }
    return [join $words ", "]
}

proc ::irloop::optimise::candidate {name iteration index move values step} {
    upvar 1 $name state
    set sizes [{*}[dict get $state job sizes] $values]
    return [dict create id [format i%02dc%02d $iteration $index] iteration $iteration index $index \
        move $move step $step values $values sizes $sizes key [key $sizes] \
        verdict "" reason "" metric "" measured {} checked {}]
}

proc ::irloop::optimise::row {name at} {
    upvar 1 $name state
    return [lindex [dict get $state rows] $at]
}

proc ::irloop::optimise::set_row {name at args} {
    upvar 1 $name state
    set rows [dict get $state rows]
    lset rows $at [dict replace [lindex $rows $at] {*}$args]
    dict set state rows $rows
}

proc ::irloop::optimise::tell {name what args} {
    upvar 1 $name state
    set job [dict get $state job]
    if {[dict exists $job report] && [dict get $job report] ne ""} {
        {*}[dict get $job report] $what [dict get $state rows] {*}$args
    }
}

proc ::irloop::optimise::finish {name stop} {
    upvar 1 $name state
    tell state stop $stop
}

# the metric at the first corner of every candidate in LIST, from the
# cache where the same widths were measured before
proc ::irloop::optimise::measure_metric {name list} {
    upvar 1 $name state
    set job [dict get $state job]
    set wanted {}
    foreach candidate $list {
        if {![dict exists $state cache [dict get $candidate key] measured]} {
            lappend wanted $candidate
        }
    }
    if {[llength $wanted]} {
        set results [{*}[dict get $state evaluate] metric $wanted]
        foreach candidate $wanted {
            if {![dict exists $results [dict get $candidate id]]} {
                ::irloop::fail "optimise: no metric result for [dict get $candidate id]"
            }
            dict set state cache [dict get $candidate key] measured [dict get $results [dict get $candidate id]]
        }
    }
    foreach candidate $list {
        set measured [dict get $state cache [dict get $candidate key] measured]
        dict set candidate measured $measured
        if {[dict exists $measured rejected]} {
            dict set candidate verdict rejected
            dict set candidate reason [dict get $measured rejected]
        } else {
            dict set candidate metric [metric [dict get $measured figures] [dict get $job power]]
        }
        dict lappend state rows $candidate
    }
    tell state measured
}

proc ::irloop::optimise::measure_check {name at} {
    upvar 1 $name state
    set candidate [row state $at]
    set key [dict get $candidate key]
    if {![dict exists $state cache $key checked]} {
        dict set state cache $key checked [{*}[dict get $state evaluate] check $candidate]
    }
    set_row state $at checked [dict get $state cache $key checked]
    tell state checked
}
