# optimiser: the logical-effort family first, then a pattern search over
# the free groups of the drawing range, on figures that an evaluator
# measures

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
# a group on its bound gets no candidate past it. Each move is a triple
# of its name, the values it starts from and its values.
proc ::irloop::optimise::moves {groups values step} {
    set moves {}
    dict for {group info} $groups {
        set value [dict get $values $group]
        if {$value < [dict get $info most] - 1e-9} {
            lappend moves $group+ $values [dict replace $values $group [clamp $info [expr {$value * $step}]]]
        }
        if {$value > [dict get $info least] + 1e-9} {
            lappend moves $group- $values [dict replace $values $group [clamp $info [expr {$value / $step}]]]
        }
    }
    return $moves
}

proc ::irloop::optimise::clamp {info value} {
    return [expr {min(max($value, [dict get $info least]), [dict get $info most])}]
}

# the input group by the step and every stage that follows it by the step
# to its exponent, both ways; none where the input group stands on its
# bound
proc ::irloop::optimise::family_moves {groups family values step} {
    set input [dict get $family input]
    set info [dict get $groups $input]
    set value [dict get $values $input]
    set moves {}
    foreach {sign power} {+ 1 - -1} {
        if {($power > 0 && $value >= [dict get $info most] - 1e-9)
                || ($power < 0 && $value <= [dict get $info least] + 1e-9)} {
            continue
        }
        set next [dict replace $values $input [clamp $info [expr {$value * $step ** $power}]]]
        dict for {group exponent} [dict get $family follow] {
            dict set next $group [clamp [dict get $groups $group] \
                [expr {[dict get $values $group] * $step ** ($power * $exponent)}]]
        }
        lappend moves family$sign $values $next
    }
    return $moves
}

# after an iteration that kept a candidate: its displacement repeated from
# where it landed, and the single moves that gained on the iteration's
# point taken together from that point (the better way for a group that
# gained both ways), each clamped to the range
proc ::irloop::optimise::pattern_moves {groups last} {
    set point [dict get $last point]
    set kept [dict get $last kept]
    set here [dict get $kept values]
    set from [dict get $kept base]
    set repeated [dict create]
    dict for {group info} $groups {
        set value [dict get $here $group]
        dict set repeated $group [clamp $info [expr {$value * $value / double([dict get $from $group])}]]
    }
    set moves [list pattern $here $repeated]

    set reference [dict get $point metric]
    set chosen [dict create]
    foreach row [dict get $last rows] {
        if {![regexp {^(.+)[+-]$} [dict get $row move] -> group] || ![dict exists $groups $group]
                || [dict get $row verdict] eq "rejected" || [dict get $row metric] eq ""
                || ![improves [dict get $row metric] $reference]} {
            continue
        }
        if {![dict exists $chosen $group] || [better [dict get $row metric] [dict get $chosen $group metric]]} {
            dict set chosen $group $row
        }
    }
    if {[dict size $chosen] > 1} {
        set together [dict get $point values]
        dict for {group row} $chosen {
            dict set together $group [dict get $row values $group]
        }
        lappend moves combined [dict get $point values] $together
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

# the search; JOB holds groups start power corners iter count sizes cache,
# an optional family {input GROUP follow {GROUP EXPONENT ...} members
# {VALUES ...}} and an optional report command, called as {*}REPORT EVENT
# ROWS ?ARG?; EVALUATE is called as {*}EVALUATE metric CANDIDATES or
# {*}EVALUATE check CANDIDATE
proc ::irloop::optimise::search {job evaluate} {
    variable first_step
    variable least_step
    set state [dict create job $job evaluate $evaluate rows {} cache [dict get $job cache]]
    set groups [dict get $job groups]
    set corners [dict get $job corners]

    # the start, measured for the metric and the rejection rules alike
    set origin [dict get $job start]
    measure_metric state [list [candidate state start 0 0 start $origin $origin $first_step]]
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

    # phase one: the logical-effort family, judged as one iteration
    set stop iterations
    if {[dict exists $job family]} {
        set proposals {}
        foreach values [dict get $job family members] {
            lappend proposals family $origin $values
        }
        set first [llength [dict get $state rows]]
        if {![batch state family 0 $start $proposals $first_step]} {
            set stop count
        }
        if {[llength [dict get $state rows]] > $first} {
            set kept [decide state $first $start $start]
            if {$kept ne {}} {
                set best $kept
            }
        }
    }

    # phase two: pattern search from the family's best
    set step $first_step
    set last {}
    set iteration 1
    for {} {$stop eq "iterations" && $iteration <= [dict get $job iter]} {incr iteration} {
        if {$step < $least_step} {
            set stop step
            break
        }
        if {[room state] <= 0} {
            set stop count
            break
        }
        set point [row state $best]
        set values [dict get $point values]
        # the pattern moves go first, so a single or family move that
        # repeats one is not made twice
        set proposals {}
        if {$last ne {}} {
            set proposals [pattern_moves $groups $last]
        }
        lappend proposals {*}[moves $groups $values $step]
        if {[dict exists $job family]} {
            lappend proposals {*}[family_moves $groups [dict get $job family] $values $step]
        }
        set first [llength [dict get $state rows]]
        batch state search $iteration $point $proposals $step
        set kept [decide state $first $point $start]
        set last {}
        if {$kept ne {}} {
            set last [dict create rows [lrange [dict get $state rows] $first end] point $point kept [row state $kept]]
            set best $kept
        } else {
            set step [halved $step]
        }
    }
    finish state $stop
    return [dict create best [row state $best] rows [dict get $state rows] stop $stop step $step \
        iterations [expr {$iteration - 1}]]
}

# the widths that the count still allows: every distinct width measured
# counts once, so widths taken from the cache cost nothing
proc ::irloop::optimise::room {name} {
    upvar 1 $name state
    set keys [lsort -unique [lmap row [dict get $state rows] {dict get $row key}]]
    return [expr {[dict get $state job count] - [llength $keys]}]
}

# candidates of PROPOSALS (move base values triples) that give new widths
# around POINT, measured for the metric; 0 when the count cut the batch
proc ::irloop::optimise::batch {name phase iteration point proposals step} {
    upvar 1 $name state
    set measured [lsort -unique [lmap row [dict get $state rows] {dict get $row key}]]
    set seen [list [dict get $point key]]
    set room [room state]
    set list {}
    set index 0
    set whole 1
    foreach {move base values} $proposals {
        set key [key [{*}[dict get $state job sizes] $values]]
        if {$key in $seen} {
            continue
        }
        if {$key ni $measured} {
            if {$room <= 0} {
                set whole 0
                break
            }
            incr room -1
        }
        lappend seen $key
        lappend list [candidate state $phase $iteration [incr index] $move $base $values $step]
    }
    if {[llength $list]} {
        measure_metric state $list
    }
    return $whole
}

# in order of metric, the rejection set until one passes or none left
# gains on POINT; the row kept, or ""
proc ::irloop::optimise::decide {name first point start} {
    upvar 1 $name state
    set corners [dict get $state job corners]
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
    return $kept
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

proc ::irloop::optimise::candidate {name phase iteration index move base values step} {
    upvar 1 $name state
    set sizes [{*}[dict get $state job sizes] $values]
    return [dict create id [format i%02dc%02d $iteration $index] phase $phase iteration $iteration index $index \
        move $move step $step base $base values $values sizes $sizes key [key $sizes] \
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
