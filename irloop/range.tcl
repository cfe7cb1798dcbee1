# drawing range: the free groups of a topology, their ratios and bounds for
# a drive and a design load, the checks that keep a sizes record inside
# them, and the list of range vectors that the generator must draw

namespace eval ::irloop::range {
    # the coarse ladder of the list and of the loop's first step
    variable ladder 1.25
}

# the topology's declaration for DRIVE and LOAD minimum inverters, with
# every device of the topology in exactly one group or among the fixed
proc ::irloop::range::declared {cell {load ""}} {
    set space [::irloop::topology::for_cell $cell]
    set name [::irloop::topology::of $cell]
    if {[info commands ${space}::range] eq ""} {
        ::irloop::fail "topology $name declares no drawing range"
    }
    set drive [::irloop::effort::drive $cell]
    set declared [${space}::range $drive $load]
    if {$declared eq ""} {
        ::irloop::fail "topology $name declares no drawing range for drive X$drive"
    }

    # every device's width in exactly one group or fixed at its start
    set count [dict create]
    foreach device [${space}::names] {
        dict set count $device 0
    }
    dict for {group info} [dict get $declared groups] {
        if {![dict exists $info lengths]} {
            foreach device [dict keys [dict get $info devices]] {
                dict incr count $device
            }
        }
    }
    foreach device [dict get $declared fixed] {
        dict incr count $device
    }
    dict for {device times} $count {
        if {$times != 1} {
            ::irloop::fail "topology $name puts the width of $device in $times groups of its range"
        }
    }

    # the fixed devices stay as the start draws them
    set fixed [dict create]
    if {[llength [dict get $declared fixed]]} {
        set start [::irloop::effort::sizes $cell $space \
            [dict create units [dict get $declared units] lengths [dict get $declared lengths]]]
        foreach device [dict get $declared fixed] {
            dict set fixed $device [dict get $start $device]
        }
    }
    dict set declared fixed $fixed
    return $declared
}

# the bounds of a group in the units that its errors print
proc ::irloop::range::show {info value} {
    if {[dict exists $info lengths]} {
        return [format "%.2f um long" $value]
    }
    set device [lindex [dict keys [dict get $info devices]] 0]
    set ratio [dict get $info devices $device]
    return [format "%.2f units (%s %.2f um)" $value $device [expr {$value * $ratio * $::template::device_wmin}]]
}

# the values of a group that the record's rounded widths allow, {low high};
# stops where its devices leave the group's ratios, split or length
proc ::irloop::range::value {cell space group info sizes} {
    set wmin $::template::device_wmin
    set low -1e9
    set high 1e9
    if {[dict exists $info lengths]} {
        foreach device [dict get $info lengths] {
            set l [length_of [dict get $sizes $device]]
            set low [expr {max($low, $l)}]
            set high [expr {min($high, $l)}]
        }
        if {$high < $low - 1e-9} {
            ::irloop::fail "group $group of $cell does not keep one length on [join [dict get $info lengths] {, }]"
        }
        return [list $low $high]
    }

    dict for {device ratio} [dict get $info devices] {
        set size [dict get $sizes $device]
        set w [dict get $size w]
        set nf [dict get $size nf]
        if {![dict exists $info per_finger]} {
            # fingers split at the topology's widest finger
            set most [widest $space $device]
            if {$w > $most + 1e-9 || ($nf > 1 && $w * $nf < $most * ($nf - 1) - 0.005 * $nf + 1e-9)} {
                ::irloop::fail [format "%s of %s is drawn as %d x %.2f um, not split at the widest finger of %.2f um" \
                    $device $cell $nf $w $most]
            }
            set total [expr {$w * $nf}]
            set slack [expr {0.005 * $nf}]
        } else {
            set total $w
            set slack 0.005
        }
        set low [expr {max($low, ($total - $slack) / ($ratio * $wmin))}]
        set high [expr {min($high, ($total + $slack) / ($ratio * $wmin))}]
    }
    if {$high < $low - 1e-9} {
        set ratios [lmap {device ratio} [dict get $info devices] {format "%s %g" $device $ratio}]
        ::irloop::fail "group $group of $cell does not keep its ratios ([join $ratios {, }])"
    }
    return [list $low $high]
}

proc ::irloop::range::length_of {size} {
    return [expr {[dict exists $size l] ? [dict get $size l] : $::template::device_length}]
}

# the widest finger that the topology's rows take for DEVICE
proc ::irloop::range::widest {space device} {
    foreach {name kind drain gate source bulk} [set ${space}::table] {
        if {$name eq $device} {
            return [dict get [set ${space}::finger_max] $kind]
        }
    }
    ::irloop::fail "[namespace tail $space] has no device $device"
}

# stops with one line when the record of CELL leaves its drawing range
proc ::irloop::range::check {cell record} {
    set space [::irloop::topology::for_cell $cell]
    set load ""
    if {[dict exists $record start load]} {
        set load [dict get $record start load]
    }
    set declared [declared $cell $load]
    set sizes [dict get $record devices]
    set grouped {}
    dict for {group info} [dict get $declared groups] {
        lassign [value $cell $space $group $info $sizes] low high
        if {$high < [dict get $info least] - 1e-9} {
            ::irloop::fail "group $group of $cell lies under its least, [show $info [dict get $info least]]"
        }
        if {$low > [dict get $info most] + 1e-9} {
            ::irloop::fail "group $group of $cell lies above its greatest, [show $info [dict get $info most]]"
        }
        if {[dict exists $info lengths]} {
            lappend grouped {*}[dict get $info lengths]
        }
    }
    dict for {device size} [dict get $declared fixed] {
        set theirs [dict get $sizes $device]
        if {[dict get $theirs w] != [dict get $size w] || [dict get $theirs nf] != [dict get $size nf]} {
            ::irloop::fail "$device of $cell stays at [dict get $size w] um and [dict get $size nf] finger\
                in its drawing range, not [dict get $theirs w] um and [dict get $theirs nf]"
        }
    }

    # lengths stay at the kit's least outside a length group
    dict for {device size} $sizes {
        set l [length_of $size]
        if {$device ni $grouped && abs($l - $::template::device_length) > 1e-9} {
            ::irloop::fail "$device of $cell is $l um long; only a length group of its range moves lengths"
        }
    }
    return $declared
}

# sizes for group VALUES (a dict of group and value; the others at their
# start), fingers split at the topology's widest finger
proc ::irloop::range::sizes {cell load values} {
    set space [::irloop::topology::for_cell $cell]
    set declared [declared $cell $load]
    set units [dict get $declared units]
    set lengths [dict get $declared lengths]
    dict for {group value} $values {
        if {![dict exists $declared groups $group]} {
            ::irloop::fail "[::irloop::topology::of $cell] has no group $group in its drawing range"
        }
        set info [dict get $declared groups $group]
        if {[dict exists $info lengths]} {
            foreach device [dict get $info lengths] {
                dict set lengths $device $value
            }
        } else {
            dict for {device ratio} [dict get $info devices] {
                dict set units $device [expr {$ratio * $value}]
            }
        }
    }
    return [::irloop::effort::sizes $cell $space [dict create units $units lengths $lengths]]
}

# the values of one group on the coarse ladder out to both bounds,
# each as {step value}: U1, U2, ... MAX and D1, D2, ... MIN
proc ::irloop::range::rungs {info start} {
    variable ladder
    set least [dict get $info least]
    set most [dict get $info most]
    set rungs {}
    for {set k 1} {$start * $ladder ** $k < $most - 1e-9} {incr k} {
        lappend rungs U$k [expr {$start * $ladder ** $k}]
    }
    if {$most > $start + 1e-9} {
        lappend rungs MAX $most
    }
    for {set k 1} {$start / $ladder ** $k > $least + 1e-9} {incr k} {
        lappend rungs D$k [expr {$start / $ladder ** $k}]
    }
    if {$least < $start - 1e-9} {
        lappend rungs MIN $least
    }
    return $rungs
}

# the logical-effort family of CELL at LOAD: the input group at its start
# and on its coarse ladder, the groups that follow it as the topology's
# start gives them at that input, the others at their start, and a group
# past its bound put on it:
# {input GROUP follow {GROUP EXPONENT ...} steps {START U1 ...} members {VALUES ...}}
proc ::irloop::range::family {cell load} {
    set declared [declared $cell $load]
    set name [::irloop::topology::of $cell]
    set groups [dict get $declared groups]
    if {![dict exists $declared family input] || ![dict exists $groups [dict get $declared family input]]
            || [dict exists $groups [dict get $declared family input] lengths]} {
        ::irloop::fail "topology $name gives no logical-effort family: its drawing range names no input group"
    }
    set input [dict get $declared family input]
    set follow {}
    if {[dict exists $declared family follow]} {
        set follow [dict get $declared family follow]
    }
    if {[catch {dict size $follow}] || ![dict size $follow]} {
        ::irloop::fail "topology $name gives no logical-effort family: no group follows its input group"
    }
    dict for {group exponent} $follow {
        if {$group eq $input || ![dict exists $groups $group] || [dict exists $groups $group lengths]
                || ![string is double -strict $exponent] || $exponent <= 0} {
            ::irloop::fail "topology $name gives no rule for group $group of its logical-effort family"
        }
    }

    set space [::irloop::topology::for_cell $cell]
    set wl [expr {$load * $::irloop::effort::inverter_units}]
    set origin [dict get $declared start $input]
    set steps {}
    set members {}
    foreach {step value} [list START $origin {*}[rungs [dict get $groups $input] $origin]] {
        set units [dict get [${space}::start $wl $value] units]
        set member [dict replace [dict get $declared start] $input $value]
        dict for {group exponent} $follow {
            set info [dict get $groups $group]
            set device [lindex [dict keys [dict get $info devices]] 0]
            set value [expr {[dict get $units $device] / double([dict get $info devices $device])}]
            dict set member $group [expr {min(max($value, [dict get $info least]), [dict get $info most])}]
        }
        lappend steps $step
        lappend members $member
    }
    return [dict create input $input follow $follow steps $steps members $members]
}

# the list of range vectors of CELL at LOAD, in order, as NAME SIZES pairs:
# the start, each group alone on its ladder, the logical-effort family of
# a topology that declares one, then every group at its greatest and at
# its least; a vector that rounds to one already listed is left out
proc ::irloop::range::vectors {cell load} {
    set declared [declared $cell $load]
    set prefix ${cell}_L[format %g $load]
    set list [list ${prefix}_START {}]
    dict for {group info} [dict get $declared groups] {
        foreach {step value} [rungs $info [dict get $declared start $group]] {
            lappend list ${prefix}_[string toupper $group]_$step [dict create $group $value]
        }
    }
    if {[dict exists $declared family]} {
        set family [family $cell $load]
        foreach step [dict get $family steps] values [dict get $family members] {
            lappend list ${prefix}_FAMILY_$step $values
        }
    }
    foreach {name bound} {ALL_MAX most ALL_MIN least} {
        set values [dict create]
        dict for {group info} [dict get $declared groups] {
            dict set values $group [dict get $info $bound]
        }
        lappend list ${prefix}_$name $values
    }

    set result {}
    set seen {}
    foreach {name values} $list {
        set sizes [sizes $cell $load $values]
        if {$sizes in $seen} {
            continue
        }
        lappend seen $sizes
        lappend result $name $sizes
    }
    return $result
}

# a sizes record of a range vector, started at LOAD
proc ::irloop::range::record {name cell load sizes} {
    set record [dict create cell $name topology [::irloop::topology::of $cell] \
        start [dict create load $load] devices $sizes]
    return [::irloop::record::format_record $record "generated by tech/range_list.tcl: a range vector of $cell at $load loads"]
}
