# row cells of many devices: chains of generated devices along the nmos
# and pmos rows, wired across the channel between them on Metal1 tracks,
# with Metal2 and poly risers

namespace eval ::irloop::channel {
    # nmos contact strips 0.22 clear of the VSS rail; the pSD that Magic
    # derives reaches 0.15 past a pmos gate's poly, and two rows flipped
    # about the VDD rail need their pSD 0.31 apart (pSD.b), so pmos poly
    # ends 0.32 below the top edge
    variable nmos_strip_bottom 0.46
    variable pmos_poly_top     4.72

    # diffusion gap between generated devices (Act.b)
    variable device_gap 0.21

    # P+ Activ keeps the template's side clearance; N+ Activ half its
    # spacing, with room for the end contact's pad
    variable nmos_side 0.15

    # Metal1 track wires hold a Via1 pad across their height
    variable wire 0.21

    # landing pads: Metal1 at least 0.09 um2 (M1.d), Via1 drawn with Magic's
    # 5 nm border, Metal2 with its endcaps across the riser
    variable pad_x   0.145
    variable pad_h   0.32
    variable via     0.10
    variable riser   0.10
    variable poly_pad 0.15
    variable cont    0.08

    # a block's router lands a pin's Via1 with Metal2 of at least 0.144 um2
    # (the kit's Via1_XY_s and Via1_XX_s pads, 0.2 by 0.72 um either way),
    # so one of the two, centred on the crossing, must clear other nets
    variable landings {{0.10 0.36} {0.36 0.10}}

    # two risers from opposite rows closer than this share no height
    variable reach {metal2 0.50 poly 0.48}
    # and must then end this many tracks apart
    variable apart {metal2 1 poly 2}

    # least Metal1 spacing and segment length (M1.b, M1.d)
    variable space  0.18
    variable length 0.45

    # tracks a dogleg search may try before it gives up, and the free
    # columns it may add
    variable trials 5000
    variable jogs_most 6

    # arrangements of the device chains tried before a cell is refused
    variable arrangements_most 400
}

# devices of a chain with the same width and length that share a net at
# their meeting contact go into one generated device
#   chain: {{device first_net} ...}; table: device {kind drain gate source}
proc ::irloop::channel::groups {cell chain table sizes} {
    set groups {}
    set current {}
    foreach link $chain {
        lassign $link device first
        if {![dict exists $table $device]} {
            ::irloop::fail "$cell has no device $device"
        }
        lassign [dict get $table $device] kind drain gate source
        if {$first eq $drain} {
            set second $source
        } elseif {$first eq $source} {
            set second $drain
        } else {
            ::irloop::fail "$device of $cell has no terminal on $first"
        }
        set size [dict get $sizes $device]
        set w [dict get $size w]
        set nf [dict get $size nf]
        set l [expr {[dict exists $size l] ? [dict get $size l] : $::template::device_length}]

        set nets [list $first]
        set gates {}
        for {set finger 0} {$finger < $nf} {incr finger} {
            lappend nets [expr {$finger % 2 ? $first : $second}]
            lappend gates $gate
        }
        if {[llength $current] && [dict get $current kind] eq $kind
                && abs([dict get $current w] - $w) < 1e-9 && abs([dict get $current l] - $l) < 1e-9
                && [lindex [dict get $current nets] end] eq $first} {
            dict lappend current devices $device
            dict lappend current fingers $nf
            dict set current nets [concat [dict get $current nets] [lrange $nets 1 end]]
            dict set current gates [concat [dict get $current gates] $gates]
        } else {
            if {[llength $current]} {
                lappend groups $current
            }
            set current [dict create kind $kind w $w l $l devices [list $device] fingers [list $nf] \
                nets $nets gates $gates]
        }
    }
    if {[llength $current]} {
        lappend groups $current
    }
    return $groups
}

# generates the device of every group, moved to its row's height and
# parked apart from the others; Magic refuses to place a device on an
# exact copy of itself, which two groups of one size would otherwise be.
# rows is {nmos_groups pmos_groups}
proc ::irloop::channel::generate {cell rows} {
    variable nmos_strip_bottom
    variable pmos_poly_top
    set index 0
    set made {}
    foreach row $rows kind {nmos pmos} {
        set list {}
        foreach group $row {
            if {[dict get $group kind] ne $kind} {
                ::irloop::fail "$cell has [dict get $group kind] devices in its $kind row"
            }
            set nf [llength [dict get $group gates]]
            set geometry [::irloop::draw::mos $kind g[incr index] 0 2.52 \
                [dict get $group w] $nf [dict get $group l]]
            lassign [dict get $geometry strip] low high
            if {$kind eq "nmos"} {
                set dy [expr {$nmos_strip_bottom - $low}]
            } else {
                set dy [expr {$pmos_poly_top - [lindex [dict get $geometry poly] 1]}]
            }
            set park [expr {100.0 + 20.0 * $index}]
            set geometry [::irloop::draw::shift $geometry [expr {$park - [dict get $geometry left]}] $dy]
            if {[llength [dict get $geometry contacts]] != [llength [dict get $group nets]]} {
                ::irloop::fail "generated device of [dict get $group devices] has the wrong contact count"
            }
            lappend list [dict merge $group $geometry]
        }
        lappend made $list
    }
    return $made
}

# places the generated groups of each row from the left edge, without
# moving them in Magic; a pair in ALIGN puts the first gate of an nmos
# device over the first gate of a pmos device, moving whichever group
# lies further left; returns the placed groups and the least cell width
proc ::irloop::channel::place {cell made align} {
    variable device_gap
    variable nmos_side
    lassign $made nrow prow

    set partners {}
    foreach pair $align {
        lassign $pair ndevice pdevice
        set found {}
        for {set i 0} {$i < [llength $nrow]} {incr i} {
            if {[gate_of [lindex $nrow $i] $ndevice] ne ""} {
                set found $i
            }
        }
        set other {}
        for {set j 0} {$j < [llength $prow]} {incr j} {
            if {[gate_of [lindex $prow $j] $pdevice] ne ""} {
                set other $j
            }
        }
        if {$found eq "" || $other eq ""} {
            ::irloop::fail "$cell aligns $ndevice with $pdevice, which are not in its rows"
        }
        dict set partners $found [list $other [gate_of [lindex $nrow $found] $ndevice] \
            [gate_of [lindex $prow $other] $pdevice]]
    }

    set ncursor $nmos_side
    set pcursor $::template::side_clearance
    set nnext 0
    set pnext 0
    set placed {}
    set extent 0.0
    while {$nnext < [llength $nrow] || $pnext < [llength $prow]} {
        set pair {}
        if {$nnext < [llength $nrow] && [dict exists $partners $nnext]} {
            set pair [dict get $partners $nnext]
        }
        if {$pair ne "" && $pnext < [lindex $pair 0]} {
            set placing [list p $pnext $pcursor]
        } elseif {$pair ne ""} {
            lassign $pair j ngate pgate
            if {$j != $pnext} {
                ::irloop::fail "$cell aligns groups out of order"
            }
            set nleft [expr {max($ncursor, $pcursor + $pgate - $ngate)}]
            set pleft [expr {$nleft + $ngate - $pgate}]
            set placing [list n $nnext $nleft p $pnext $pleft]
        } elseif {$nnext < [llength $nrow]} {
            set placing [list n $nnext $ncursor]
        } else {
            set placing [list p $pnext $pcursor]
        }
        foreach {row i left} $placing {
            set group [lindex [set ${row}row] $i]
            set group [::irloop::draw::moved $group [expr {round(($left - [dict get $group left]) * 200) / 200.0}] 0]
            lappend placed $group
            set cursor [expr {[dict get $group right] + $device_gap}]
            if {$row eq "n"} {
                set ncursor $cursor
                incr nnext
                set extent [expr {max($extent, [dict get $group right] + $nmos_side)}]
            } else {
                set pcursor $cursor
                incr pnext
                set extent [expr {max($extent, [dict get $group right] + $::template::side_clearance)}]
            }
        }
    }
    return [list $placed $extent]
}

# the first gate of DEVICE in a group, from the group's left edge
proc ::irloop::channel::gate_of {group device} {
    set position 0
    foreach name [dict get $group devices] count [dict get $group fingers] {
        if {$name eq $device} {
            return [expr {[lindex [dict get $group gates] $position] - [dict get $group left]}]
        }
        incr position $count
    }
    return {}
}

# Metal1 pad over a contact, reaching toward the channel: {y1 y2}
proc ::irloop::channel::pad_span {group} {
    variable pad_h
    lassign [dict get $group strip] low high
    if {[dict get $group kind] eq "nmos"} {
        set bottom [expr {max($low, $high - 0.21)}]
        return [list $bottom [expr {$bottom + $pad_h}]]
    }
    set top [expr {min($high, $low + 0.21)}]
    return [list [expr {$top - $pad_h}] $top]
}

# the nearest track centre that a wire, a Via1 pad or a poly pad may take
# beside a group, from below (nmos) or above (pmos)
proc ::irloop::channel::limit {group} {
    variable space
    variable wire
    variable poly_pad
    lassign [pad_span $group] pad_low pad_high
    lassign [dict get $group diffusion] diff_low diff_high
    if {[dict get $group kind] eq "nmos"} {
        return [expr {max($pad_high + $space + $wire / 2, $diff_high + 0.07 + $poly_pad)}]
    }
    return [expr {min($pad_low - $space - $wire / 2, $diff_low - 0.07 - $poly_pad)}]
}

# terminals of the placed groups: supply contacts go to the rails, every
# other contact gets a Metal2 riser and every gate a poly riser
proc ::irloop::channel::terminals {placed supplies} {
    set terminals {}
    foreach group $placed {
        set side [expr {[dict get $group kind] eq "nmos" ? "bottom" : "top"}]
        lassign [pad_span $group] pad_low pad_high
        foreach x [dict get $group contacts] net [dict get $group nets] {
            if {$net in $supplies} {
                continue
            }
            lappend terminals [dict create net $net x $x side $side layer metal2 \
                y [expr {($pad_low + $pad_high) / 2.0}]]
        }
        lassign [dict get $group poly] poly_low poly_high
        foreach x [dict get $group gates] net [dict get $group gates_nets] {
            lappend terminals [dict create net $net x $x side $side layer poly \
                y [expr {$side eq "bottom" ? $poly_high : $poly_low}] length [dict get $group l]]
        }
    }
    return $terminals
}

# inner Metal2 track for a pin's Via1 pad: inside the net's span if one
# fits, then farthest from other nets' Metal2 risers, then nearest the span
proc ::irloop::channel::access {span width risers {banned {}}} {
    variable pad_x
    lassign $span left right
    set best {}
    foreach k [::template::inner_vtracks $width] {
        set x [::template::vtrack $k]
        if {$x - $pad_x < 0.09 || $x + $pad_x > $width - 0.09} {
            continue
        }
        if {[lsearch -real $banned $x] >= 0} {
            continue
        }
        set inside [expr {$x - $pad_x >= $left - 1e-6 && $x + $pad_x <= $right + 1e-6}]
        set clear 10.0
        foreach other $risers {
            set clear [expr {min($clear, abs($other - $x))}]
        }
        set clear [expr {min($clear, 0.50)}]
        set distance [expr {max(0.0, $left - $x, $x - $right)}]
        set key [list [expr {!$inside}] [expr {-$clear}] $distance $x]
        if {$best eq "" || [compare $key $best] < 0} {
            set best $key
        }
    }
    if {$best eq ""} {
        return {}
    }
    return [lindex $best end]
}

proc ::irloop::channel::compare {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} {
            return -1
        }
        if {$x > $y + 1e-9} {
            return 1
        }
    }
    return 0
}

# a span of Metal1 grown about its middle to the least segment length,
# and kept 0.09 um inside the cell
proc ::irloop::channel::grown {span width} {
    variable length
    lassign $span left right
    if {$right - $left >= $length} {
        return $span
    }
    set grow [expr {($length - ($right - $left)) / 2.0}]
    set left [expr {$left - $grow}]
    set right [expr {$right + $grow}]
    if {$left < 0.09} {
        set right [expr {$right + 0.09 - $left}]
        set left 0.09
    }
    if {$right > $width - 0.09} {
        set left [expr {$left - ($right - $width + 0.09)}]
        set right [expr {$width - 0.09}]
    }
    return [list $left $right]
}

# each net on one Metal1 track, or split into segments where that finds
# no tracks; returns net -> {track k left L right R ?access X? segments
# {{track k left L right R ?from X to X?} ...} ?jogs {X ...}?}
#   tracks: list of k; blocks: k -> {{x1 x2} ...} where no wire may run
proc ::irloop::channel::route {cell terminals pins width tracks blocks {banned {}}} {
    variable pad_x
    variable reach
    variable apart

    # spans
    set nets [dict create]
    foreach terminal $terminals {
        dict lappend nets [dict get $terminal net] $terminal
    }
    set spans [dict create]
    dict for {net list} $nets {
        set xs [lmap terminal $list {dict get $terminal x}]
        if {[llength [lsort -unique -real $xs]] < 2 && [llength $list] < 2 && $net ni $pins} {
            continue
        }
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - $pad_x}]
        set right [expr {[lindex $xs end] + $pad_x}]
        dict set spans $net [list $left $right]
    }
    set accesses [dict create]
    foreach net $pins {
        if {![dict exists $spans $net]} {
            ::irloop::fail "pin $net of $cell reaches no device"
        }
        set risers {}
        foreach terminal $terminals {
            if {[dict get $terminal layer] eq "metal2" && [dict get $terminal net] ne $net} {
                lappend risers [dict get $terminal x]
            }
        }
        set x [access [dict get $spans $net] $width $risers \
            [expr {[dict exists $banned $net] ? [dict get $banned $net] : {}}]]
        if {$x eq ""} {
            ::irloop::fail "$cell has no inner Metal2 track for pin $net"
        }
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x - $pad_x)}] [expr {max($right, $x + $pad_x)}]]
        dict set accesses $net $x
    }
    dict for {net span} $spans {
        dict set spans $net [grown $span $width]
    }

    # vertical constraints: a riser from the nmos row below one from the
    # pmos row at nearly the same x
    set below [dict create]
    foreach a $terminals {
        if {[dict get $a side] ne "bottom" || ![dict exists $spans [dict get $a net]]} {
            continue
        }
        foreach b $terminals {
            if {[dict get $b side] ne "top" || [dict get $b net] eq [dict get $a net]
                    || [dict get $b layer] ne [dict get $a layer] || ![dict exists $spans [dict get $b net]]} {
                continue
            }
            set layer [dict get $a layer]
            if {abs([dict get $a x] - [dict get $b x]) < [dict get $reach $layer]} {
                set key [dict get $b net]
                set need [dict get $apart $layer]
                set old [expr {[dict exists $below $key [dict get $a net]] ? [dict get $below $key [dict get $a net]] : 0}]
                dict set below $key [dict get $a net] [expr {max($old, $need)}]
            }
        }
    }

    # shortest risers first; the constrained left edge where that finds
    # no room; then nets split into doglegs at their own columns
    set failed [catch {
        set result [nearest $cell $spans $below $terminals $tracks $blocks]
        if {$result eq ""} {
            set result [left_edge $cell $spans $below $terminals $tracks $blocks]
        }
    } message options]
    if {$failed && [dict get $options -errorcode] ne "IRLOOP"} {
        return -options $options $message
    }
    if {$failed} {
        set result [doglegs $cell $terminals $spans $accesses $width $tracks $blocks]
        if {$result eq ""} {
            return -code error -errorcode IRLOOP "$message, and no dogleg route was found"
        }
        return $result
    }
    dict for {net route} $result {
        dict set result $net segments [list [dict filter $route key track left right]]
        if {[dict exists $accesses $net]} {
            dict set result $net access [dict get $accesses $net]
        }
    }
    return $result
}

# a dogleg route: every net split at each of its terminal columns into
# segments that may lie on different tracks, joined by the riser of that
# column; where the risers still cross in a loop, a net is split once
# more at a free column, joined there by a Metal2 jog. Tracks are found
# by a search of bounded size; {} when none is found. Each net's route
# is its first segment, or the one that holds its pin, with the list of
# all its segments and its jogs
proc ::irloop::channel::doglegs {cell terminals spans accesses width tracks blocks} {
    variable jogs_most
    set columns [dict create]
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {[dict exists $spans $net]} {
            dict lappend columns $net [dict get $terminal x]
        }
    }
    dict for {net xs} $columns {
        set unique {}
        foreach x [lsort -real $xs] {
            if {![llength $unique] || $x - [lindex $unique end] > 1e-6} {
                lappend unique $x
            }
        }
        dict set columns $net $unique
    }

    set jogs {}
    while 1 {
        set segments [segments $terminals $columns $jogs $accesses $width]
        lassign [constraints $segments] apartness orders causes
        set cycle [cycle $orders [llength $segments]]
        if {![llength $cycle]} {
            break
        }
        if {[llength $jogs] >= $jogs_most} {
            return {}
        }
        set jog [jog $segments $cycle $causes $terminals $jogs $accesses $width]
        if {$jog eq ""} {
            return {}
        }
        lappend jogs $jog
        lassign $jog net x
        dict set columns $net [lsort -real [concat [dict get $columns $net] $x]]
    }

    set domains {}
    foreach segment $segments {
        set span [list [dict get $segment left] [dict get $segment right]]
        set domain {}
        foreach k $tracks {
            set busy [expr {[dict exists $blocks $k] ? [dict get $blocks $k] : {}}]
            if {[fits $span $busy] && [poly_clear_all [dict get $segment terminals] $k $blocks]} {
                lappend domain $k
            }
        }
        if {![llength $domain]} {
            return {}
        }
        lappend domains $domain
    }
    set under [dict create]
    dict for {i list} $orders {
        dict for {j need} $list {
            dict set under $j $i $need
        }
    }
    set tried 0
    set result [search $segments $domains $apartness $orders $under {} tried]
    if {$result eq ""} {
        return {}
    }

    set routes [dict create]
    set pieces [dict create]
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set segment [lindex $segments $i]
        set net [dict get $segment net]
        set piece [dict create track [dict get $result $i] left [dict get $segment left] right [dict get $segment right] \
            from [dict get $segment from] to [dict get $segment to]]
        dict lappend pieces $net $piece
        if {![dict exists $routes $net] || [dict exists $segment access]} {
            dict set routes $net $piece
        }
        if {[dict exists $segment access]} {
            dict set routes $net access [dict get $segment access]
        }
    }
    dict for {net list} $pieces {
        dict set routes $net segments $list
        dict set routes $net jogs [lmap jog $jogs {if {[lindex $jog 0] ne $net} continue; lindex $jog 1}]
    }
    return $routes
}

# the segments between neighbouring columns of each net, with the
# terminals at their two ends; a jog is a Metal2 terminal that faces both
# rows; a pin's access widens the segment nearest it
proc ::irloop::channel::segments {terminals columns jogs accesses width} {
    variable pad_x
    set segments {}
    dict for {net xs} $columns {
        # a net is never split inside a pair of its own risers that meet
        # on one track
        set joined [pairs $terminals $net]
        set splits {}
        foreach x $xs {
            set inside 0
            foreach pair $joined {
                if {$x > [lindex $pair 0] - 1e-6 && $x < [lindex $pair 1] + 1e-6} {
                    set inside 1
                }
            }
            if {!$inside || $x == [lindex $xs 0] || $x == [lindex $xs end]} {
                lappend splits $x
            }
        }
        if {[llength $splits] == 1} {
            lappend splits [lindex $splits 0]
        }
        for {set i 0} {$i < [llength $splits] - 1} {incr i} {
            set from [lindex $splits $i]
            set to [lindex $splits [expr {$i + 1}]]
            set members {}
            foreach terminal $terminals {
                set x [dict get $terminal x]
                if {[dict get $terminal net] eq $net && $x > $from - 1e-6 && $x < $to + 1e-6} {
                    lappend members $terminal
                }
            }
            foreach jog $jogs {
                lassign $jog owner x
                if {$owner eq $net && (abs($x - $from) < 1e-6 || abs($x - $to) < 1e-6)} {
                    lappend members [dict create net $net x $x side both layer metal2 jog 1]
                }
            }
            lappend segments [dict create net $net from $from to $to \
                left [expr {$from - $pad_x}] right [expr {$to + $pad_x}] terminals $members]
        }
    }

    dict for {net x} $accesses {
        set best {}
        set index 0
        foreach segment $segments {
            if {[dict get $segment net] eq $net} {
                set distance [expr {max(0.0, [dict get $segment left] - $x, $x - [dict get $segment right])}]
                if {$best eq "" || $distance < [lindex $best 1] - 1e-9} {
                    set best [list $index $distance]
                }
            }
            incr index
        }
        set index [lindex $best 0]
        set segment [lindex $segments $index]
        dict set segment left [expr {min([dict get $segment left], $x - $pad_x)}]
        dict set segment right [expr {max([dict get $segment right], $x + $pad_x)}]
        dict set segment access $x
        lset segments $index $segment
    }

    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set segment [lindex $segments $i]
        lassign [grown [list [dict get $segment left] [dict get $segment right]] $width] left right
        lset segments $i [dict replace $segment left $left right $right]
    }
    return $segments
}

# risers of NET from opposite rows on one layer, nearer than their pads
# allow yet not in line: {x1 x2} each, joined by a bridge on their track
proc ::irloop::channel::pairs {terminals net} {
    variable reach
    set pairs {}
    foreach a $terminals {
        if {[dict get $a net] ne $net || [dict get $a side] ne "bottom"} {
            continue
        }
        foreach b $terminals {
            if {[dict get $b net] ne $net || [dict get $b side] ne "top" || [dict get $b layer] ne [dict get $a layer]} {
                continue
            }
            set distance [expr {abs([dict get $a x] - [dict get $b x])}]
            if {$distance > 1e-6 && $distance < [dict get $reach [dict get $a layer]]} {
                lappend pairs [list [expr {min([dict get $a x], [dict get $b x])}] \
                    [expr {max([dict get $a x], [dict get $b x])}] [dict get $a layer]]
            }
        }
    }
    return $pairs
}

# segments of different nets that overlap and so need different tracks,
# and the order that risers at nearly one x impose (j above i by a
# number of tracks), with the riser columns that cause each order
proc ::irloop::channel::constraints {segments} {
    variable reach
    variable apart
    set count [llength $segments]
    set apartness [dict create]
    set orders [dict create]
    set causes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set one [lindex $segments $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set other [lindex $segments $j]
            if {[dict get $one net] eq [dict get $other net]} {
                continue
            }
            if {![fits [list [dict get $one left] [dict get $one right]] \
                    [list [list [dict get $other left] [dict get $other right]]]]} {
                dict lappend apartness $i $j
                dict lappend apartness $j $i
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set net [dict get [lindex $segments $i] net]
        foreach a [dict get [lindex $segments $i] terminals] {
            if {[dict get $a side] eq "top"} {
                continue
            }
            set layer [dict get $a layer]
            for {set j 0} {$j < $count} {incr j} {
                if {[dict get [lindex $segments $j] net] eq $net} {
                    continue
                }
                foreach b [dict get [lindex $segments $j] terminals] {
                    if {[dict get $b side] ne "bottom" && [dict get $b layer] eq $layer
                            && abs([dict get $a x] - [dict get $b x]) < [dict get $reach $layer]} {
                        set need [dict get $apart $layer]
                        if {![dict exists $orders $i $j] || [dict get $orders $i $j] < $need} {
                            dict set orders $i $j $need
                        }
                        dict lappend causes $i,$j [list [dict get $a x] [dict get $b x]]
                    }
                }
            }
        }
    }
    return [list $apartness $orders $causes]
}

# one loop of orders, as the segments along it, or {} when there is none
proc ::irloop::channel::cycle {orders count} {
    set state [dict create]
    for {set start 0} {$start < $count} {incr start} {
        if {[dict exists $state $start]} {
            continue
        }
        # depth-first walk with an explicit stack of {node next-successors}
        set path [list $start]
        dict set state $start open
        set stack [list [list $start [successors $orders $start]]]
        while {[llength $stack]} {
            lassign [lindex $stack end] node rest
            if {![llength $rest]} {
                dict set state $node done
                set stack [lrange $stack 0 end-1]
                set path [lrange $path 0 end-1]
                continue
            }
            set next [lindex $rest 0]
            lset stack end [list $node [lrange $rest 1 end]]
            if {![dict exists $state $next]} {
                dict set state $next open
                lappend path $next
                lappend stack [list $next [successors $orders $next]]
            } elseif {[dict get $state $next] eq "open"} {
                return [lrange $path [lsearch -exact $path $next] end]
            }
        }
    }
    return {}
}

proc ::irloop::channel::successors {orders node} {
    if {![dict exists $orders $node]} {
        return {}
    }
    return [lsort -integer [dict keys [dict get $orders $node]]]
}

# a free column that splits one segment of a loop between the column
# that puts it above its predecessor and the one that puts it below its
# successor: {net x}, or {} when no segment of the loop can be split
proc ::irloop::channel::jog {segments cycle causes terminals jogs accesses width} {
    variable pad_x
    variable reach
    set count [llength $cycle]
    for {set n 0} {$n < $count} {incr n} {
        set s [lindex $cycle $n]
        set before [lindex $cycle [expr {($n - 1 + $count) % $count}]]
        set after [lindex $cycle [expr {($n + 1) % $count}]]
        set segment [lindex $segments $s]
        set from [dict get $segment from]
        set to [dict get $segment to]
        set ins [lsort -unique -real [lmap cause [dict get $causes $before,$s] {lindex $cause 1}]]
        set outs [lsort -unique -real [lmap cause [dict get $causes $s,$after] {lindex $cause 0}]]
        if {[lindex $ins end] < [lindex $outs 0] - 1e-6} {
            set low [lindex $ins end]
            set high [lindex $outs 0]
        } elseif {[lindex $outs end] < [lindex $ins 0] - 1e-6} {
            set low [lindex $outs end]
            set high [lindex $ins 0]
        } else {
            continue
        }

        # Metal2 that a jog must keep clear of, and the risers that order
        # it; a net with risers from both rows beside it would close a loop
        set net [dict get $segment net]
        set routed [lsort -unique [lmap other $segments {dict get $other net}]]
        set clear {}
        set near {}
        foreach terminal $terminals {
            if {[dict get $terminal layer] ne "metal2" || [dict get $terminal net] ni $routed} {
                continue
            }
            if {[dict get $terminal net] eq $net} {
                lappend clear [dict get $terminal x]
            } else {
                lappend near [list [dict get $terminal x] [dict get $terminal net] [dict get $terminal side]]
            }
        }
        foreach jog $jogs {
            lappend clear [lindex $jog 1]
        }
        lappend clear {*}[dict values $accesses]
        set joined [pairs $terminals $net]

        set best {}
        set step 0.01
        for {set x [expr {ceil(($low + 0.25) / $step) * $step}]} {$x <= $high - 0.25 + 1e-9} {set x [expr {$x + $step}]} {
            set x [expr {round($x * 100) / 100.0}]
            if {$x < 0.25 || $x > $width - 0.25} {
                continue
            }
            set free 1
            foreach pair $joined {
                if {$x > [lindex $pair 0] - 0.25 && $x < [lindex $pair 1] + 0.25} {
                    set free 0
                }
            }
            foreach other $clear {
                if {abs($other - $x) < [dict get $reach metal2]} {
                    set free 0
                    break
                }
            }
            if {!$free} {
                continue
            }
            set crowd 0
            set sides [dict create]
            foreach other $near {
                lassign $other at owner side
                if {abs($at - $x) < [dict get $reach metal2]} {
                    incr crowd
                    dict set sides $owner $side [incr crowd 0]
                }
            }
            dict for {owner seen} $sides {
                if {[dict size $seen] > 1} {
                    set free 0
                }
            }
            if {!$free} {
                continue
            }
            set key [list $crowd [expr {abs($x - ($low + $high) / 2.0)}] $x]
            if {$best eq "" || [compare $key $best] < 0} {
                set best $key
            }
        }
        if {$best ne ""} {
            return [list $net [lindex $best end]]
        }
    }
    return {}
}

# one step of the search: the open segment with the fewest tracks left
# takes each of them in order of riser length, and the tracks of the
# others are narrowed; returns segment -> track, or {} past the trial
# count or where no assignment exists
proc ::irloop::channel::search {segments domains apartness orders under assigned triedvar} {
    variable trials
    upvar 1 $triedvar tried
    set count [llength $segments]
    if {[dict size $assigned] == $count} {
        return $assigned
    }

    set pick {}
    for {set i 0} {$i < $count} {incr i} {
        if {[dict exists $assigned $i]} {
            continue
        }
        set segment [lindex $segments $i]
        set key [list [llength [lindex $domains $i]] [expr {[dict get $segment left] - [dict get $segment right]}] $i]
        if {$pick eq "" || [compare $key $pick] < 0} {
            set pick $key
        }
    }
    set i [lindex $pick end]
    set segment [lindex $segments $i]
    set net [dict get $segment net]

    set choices {}
    foreach k [lindex $domains $i] {
        set y [::template::htrack $k]
        set cost 0.0
        foreach terminal [dict get $segment terminals] {
            if {![dict exists $terminal jog]} {
                set cost [expr {$cost + abs($y - [dict get $terminal y])}]
            }
        }
        dict for {j track} $assigned {
            if {[dict get [lindex $segments $j] net] eq $net && $track != $k} {
                set cost [expr {$cost + 0.42}]
            }
        }
        lappend choices [list $cost $k]
    }

    foreach choice [lsort -real -index 0 $choices] {
        set k [lindex $choice 1]
        if {[incr tried] > $trials} {
            return {}
        }
        set narrowed $domains
        set empty 0
        if {[dict exists $apartness $i]} {
            foreach j [dict get $apartness $i] {
                if {![dict exists $assigned $j]} {
                    lset narrowed $j [lsearch -all -inline -not -exact [lindex $narrowed $j] $k]
                }
            }
        }
        if {[dict exists $orders $i]} {
            dict for {j need} [dict get $orders $i] {
                if {![dict exists $assigned $j]} {
                    lset narrowed $j [lmap t [lindex $narrowed $j] {if {$t < $k + $need} continue; set t}]
                }
            }
        }
        if {[dict exists $under $i]} {
            dict for {j need} [dict get $under $i] {
                if {![dict exists $assigned $j]} {
                    lset narrowed $j [lmap t [lindex $narrowed $j] {if {$t > $k - $need} continue; set t}]
                }
            }
        }
        for {set j 0} {$j < $count} {incr j} {
            if {![dict exists $assigned $j] && $j != $i && ![llength [lindex $narrowed $j]]} {
                set empty 1
                break
            }
        }
        if {$empty} {
            continue
        }
        lset narrowed $i [list $k]
        set result [search $segments $narrowed $apartness $orders $under [dict merge $assigned [dict create $i $k]] tried]
        if {$result ne ""} {
            return $result
        }
        if {$tried > $trials} {
            return {}
        }
    }
    return {}
}


# true when a net's poly pads on track K keep clear of blocked diffusion
proc ::irloop::channel::poly_clear {net k terminals blocks} {
    return [poly_clear_all [lmap terminal $terminals {
        if {[dict get $terminal net] ne $net} continue
        set terminal
    }] $k $blocks]
}

# true when every poly pad of TERMINALS on track K keeps clear of blocked
# diffusion
proc ::irloop::channel::poly_clear_all {terminals k blocks} {
    if {![dict exists $blocks poly.$k]} {
        return 1
    }
    foreach terminal $terminals {
        if {[dict get $terminal layer] eq "poly"} {
            set x [dict get $terminal x]
            if {![fits [list $x $x] [dict get $blocks poly.$k]]} {
                return 0
            }
        }
    }
    return 1
}

# true when a span fits on a track beside the taken intervals
proc ::irloop::channel::fits {span taken} {
    variable space
    lassign $span left right
    foreach interval $taken {
        lassign $interval x1 x2
        if {$left < $x2 + $space - 1e-9 && $right > $x1 - $space + 1e-9} {
            return 0
        }
    }
    return 1
}

# every net in order of its constraints, each on the free track that
# keeps its risers shortest; {} when a net finds no track
proc ::irloop::channel::nearest {cell spans below terminals tracks blocks} {
    set tracks [lsort -integer $tracks]
    set lowest [lindex $tracks 0]
    set highest [lindex $tracks end]

    # tracks needed under and over each net by the constraint chains
    set above [dict create]
    dict for {net lower} $below {
        dict for {other need} $lower {
            dict set above $other $net $need
        }
    }
    set under [dict create]
    set over [dict create]
    set order {}
    set nets [lsort -command [list ::irloop::channel::by_length $spans] [dict keys $spans]]
    foreach net $nets {
        if {[catch {depth $net $below under {}} message] || [catch {depth $net $above over {}}]} {
            ::irloop::fail "$cell: the channel's risers cross in a loop through $net"
        }
    }
    set placed [dict create]
    set taken [dict create]
    set open $nets
    while {[llength $open]} {
        set next {}
        foreach net $open {
            set ready 1
            if {[dict exists $below $net]} {
                foreach lower [dict keys [dict get $below $net]] {
                    if {![dict exists $placed $lower]} {
                        set ready 0
                    }
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        set open [lsearch -all -inline -not -exact $open $next]

        set floor [expr {$lowest + [dict get $under $next]}]
        if {[dict exists $below $next]} {
            dict for {lower need} [dict get $below $next] {
                set floor [expr {max($floor, [dict get $placed $lower track] + $need)}]
            }
        }
        set ceiling [expr {$highest - [dict get $over $next]}]
        set best {}
        for {set k $floor} {$k <= $ceiling} {incr k} {
            set busy [expr {[dict exists $taken $k] ? [dict get $taken $k] : {}}]
            if {[dict exists $blocks $k]} {
                lappend busy {*}[dict get $blocks $k]
            }
            if {![fits [dict get $spans $next] $busy] || ![poly_clear $next $k $terminals $blocks]} {
                continue
            }
            set y [::template::htrack $k]
            set cost 0.0
            foreach terminal $terminals {
                if {[dict get $terminal net] eq $next} {
                    set cost [expr {$cost + abs($y - [dict get $terminal y])}]
                }
            }
            if {$best eq "" || $cost < [lindex $best 1] - 1e-9} {
                set best [list $k $cost]
            }
        }
        if {$best eq ""} {
            return {}
        }
        lassign [dict get $spans $next] left right
        dict set placed $next [dict create track [lindex $best 0] left $left right $right]
        dict lappend taken [lindex $best 0] [list $left $right]
    }
    return $placed
}

# longest chain of constraints from a net, in tracks
proc ::irloop::channel::depth {net graph memo path} {
    upvar 1 $memo known
    if {[dict exists $known $net]} {
        return [dict get $known $net]
    }
    if {$net in $path} {
        return -code error loop
    }
    set most 0
    if {[dict exists $graph $net]} {
        dict for {other need} [dict get $graph $net] {
            set most [expr {max($most, $need + [depth $other $graph known [concat $path $net]])}]
        }
    }
    dict set known $net $most
    return $most
}

proc ::irloop::channel::by_length {spans a b} {
    lassign [dict get $spans $a] a1 a2
    lassign [dict get $spans $b] b1 b2
    set order [compare [list [expr {$b2 - $b1}]] [list [expr {$a2 - $a1}]]]
    if {$order == 0} {
        return [string compare $a $b]
    }
    return $order
}

# constrained left edge, bottom track first
proc ::irloop::channel::left_edge {cell spans below terminals tracks blocks} {
    set result [dict create]
    set open [lsort -command [list ::irloop::channel::by_left $spans] [dict keys $spans]]
    foreach k [lsort -integer $tracks] {
        set taken {}
        if {[dict exists $blocks $k]} {
            set taken [dict get $blocks $k]
        }
        set still {}
        foreach net $open {
            set ready 1
            if {[dict exists $below $net]} {
                dict for {lower need} [dict get $below $net] {
                    if {![dict exists $result $lower] || [dict get $result $lower track] > $k - $need} {
                        set ready 0
                    }
                }
            }
            if {$ready && [fits [dict get $spans $net] $taken] && [poly_clear $net $k $terminals $blocks]} {
                lassign [dict get $spans $net] left right
                dict set result $net [dict create track $k left $left right $right]
                lappend taken [list $left $right]
            } else {
                lappend still $net
            }
        }
        set open $still
    }
    if {[llength $open]} {
        ::irloop::fail "$cell: the channel has no track for [join $open {, }]"
    }
    return $result
}

proc ::irloop::channel::by_left {spans a b} {
    return [compare [lrange [dict get $spans $a] 0 0] [lrange [dict get $spans $b] 0 0]]
}

# tracks of the channel and where the devices block each: the Metal1 of
# their contacts for wires, their diffusion for poly pads
proc ::irloop::channel::blocks {placed tracks} {
    variable pad_x
    variable poly_pad
    set blocks [dict create]
    foreach group $placed {
        set limit [limit $group]
        set contacts [dict get $group contacts]
        foreach k $tracks {
            set y [::template::htrack $k]
            set inside [expr {[dict get $group kind] eq "nmos" ? $y < $limit - 1e-9 : $y > $limit + 1e-9}]
            if {$inside} {
                dict lappend blocks $k [list [expr {[lindex $contacts 0] - $pad_x}] [expr {[lindex $contacts end] + $pad_x}]]
                dict lappend blocks poly.$k [list [expr {[dict get $group left] - 0.07 - $poly_pad + 0.18}] \
                    [expr {[dict get $group right] + 0.07 + $poly_pad - 0.18}]]
            }
        }
    }
    return $blocks
}

# paints the wiring: supply straps, contact pads, risers and track wires
proc ::irloop::channel::paint {placed terminals routes supplies} {
    namespace import -force ::irloop::draw::rect
    variable pad_x
    variable via
    variable riser
    variable poly_pad
    variable cont
    variable wire
    set top $::template::row_height

    foreach group $placed {
        lassign [dict get $group strip] low high
        lassign [pad_span $group] pad_low pad_high
        foreach x [dict get $group contacts] net [dict get $group nets] {
            if {$net in $supplies} {
                if {[dict get $group kind] eq "nmos"} {
                    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $high
                } else {
                    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $top
                }
            } else {
                rect metal1 [expr {$x - $pad_x}] $pad_low [expr {$x + $pad_x}] $pad_high
            }
        }
    }

    # the right-hand riser of a bridged pair lands on the bridge without a
    # cut of its own where the two cuts would stand apart; cuts that
    # overlap merge into one contact area, which Magic fills with cuts
    set joined [dict create]
    dict for {net route} $routes {
        dict set joined $net [pairs $terminals $net]
    }
    set bridged {}
    dict for {net pairs} $joined {
        foreach pair $pairs {
            lassign $pair x1 x2 layer
            set size [expr {$layer eq "metal2" ? 2 * $via : 2 * $cont}]
            if {$x2 - $x1 > $size - 1e-6} {
                lappend bridged [list $net $x2 $layer]
            }
        }
    }

    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {![dict exists $routes $net]} {
            continue
        }
        set x [dict get $terminal x]
        set y0 [dict get $terminal y]
        set ys [lsort -real -unique [lmap track [tracks_at [dict get $routes $net] $x] {::template::htrack $track}]]
        set far [expr {[dict get $terminal side] eq "bottom" ? [lindex $ys end] : [lindex $ys 0]}]
        set cuts $ys
        foreach entry $bridged {
            lassign $entry owner at layer
            if {$owner eq $net && abs($at - $x) < 1e-6 && $layer eq [dict get $terminal layer]} {
                set cuts {}
            }
        }
        if {[dict get $terminal layer] eq "metal2"} {
            foreach y [concat $y0 $ys] {
                if {$y == $y0 || $y in $cuts} {
                    rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
                }
                rect metal2 [expr {$x - $pad_x}] [expr {$y - $riser}] [expr {$x + $pad_x}] [expr {$y + $riser}]
            }
            rect metal2 [expr {$x - $riser}] [expr {min($y0, $far)}] [expr {$x + $riser}] [expr {max($y0, $far)}]
        } else {
            # the riser is as wide as the gate, so a long gate leaves no
            # notch; pads on several tracks are joined at their own width
            set half [expr {[dict get $terminal length] / 2.0}]
            rect poly [expr {$x - $half}] [expr {min($y0, $far)}] [expr {$x + $half}] [expr {max($y0, $far)}]
            rect poly [expr {$x - $poly_pad}] [expr {[lindex $ys 0] - $poly_pad}] \
                [expr {$x + $poly_pad}] [expr {[lindex $ys end] + $poly_pad}]
            foreach y $cuts {
                rect polycont [expr {$x - $cont}] [expr {$y - $cont}] [expr {$x + $cont}] [expr {$y + $cont}]
            }
        }
    }

    # a bridge on their shared track joins a pair of a net's risers that
    # stand too near for two pads
    dict for {net route} $routes {
        foreach pair [dict get $joined $net] {
            lassign $pair x1 x2 layer
            set shared [tracks_at $route $x1]
            foreach track [tracks_at $route $x2] {
                if {$track ni $shared} {
                    continue
                }
                set y [::template::htrack $track]
                if {$layer eq "metal2"} {
                    rect metal2 [expr {$x1 - $pad_x}] [expr {$y - $riser}] [expr {$x2 + $pad_x}] [expr {$y + $riser}]
                } else {
                    rect poly [expr {$x1 - $poly_pad}] [expr {$y - $poly_pad}] [expr {$x2 + $poly_pad}] [expr {$y + $poly_pad}]
                }
            }
        }
    }

    dict for {net route} $routes {
        if {![dict exists $route jogs]} {
            continue
        }
        foreach x [dict get $route jogs] {
            set ys [lsort -real -unique [lmap track [tracks_at $route $x] {::template::htrack $track}]]
            if {[llength $ys] < 2} {
                continue
            }
            foreach y $ys {
                rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
                rect metal2 [expr {$x - $pad_x}] [expr {$y - $riser}] [expr {$x + $pad_x}] [expr {$y + $riser}]
            }
            rect metal2 [expr {$x - $riser}] [lindex $ys 0] [expr {$x + $riser}] [lindex $ys end]
        }
    }

    dict for {net route} $routes {
        foreach segment [dict get $route segments] {
            set y [::template::htrack [dict get $segment track]]
            rect metal1 [dict get $segment left] [expr {$y - $wire / 2}] [dict get $segment right] [expr {$y + $wire / 2}]
        }
    }
}

# a route whose every pin a block's router can reach: some Metal2 track
# must cross the pin's wire where a Via1 pad fits and its Metal2 landing
# clears other nets' Metal2 by the spacing, or the pin is routed again
# with its access on another track. The router found no access point on
# the D pin of CP3L_X1, whose one crossing lay 0.17 um from another net's
# riser; on the sized CP3L_X1 it shorted a landing that cleared the
# spacing by 5 nm but had no room for Metal2's least area
proc ::irloop::channel::reachable {cell terminals pins width tracks blocks} {
    set banned [dict create]
    while 1 {
        set routes [route $cell $terminals $pins $width $tracks $blocks $banned]
        set taken [taken_pins $terminals $routes $pins $width]
        if {![dict size $taken]} {
            return $routes
        }
        dict for {net x} $taken {
            dict lappend banned $net $x
        }
    }
}

# pins with no free landing on their wire, as pin and access track
proc ::irloop::channel::taken_pins {terminals routes pins width} {
    variable pad_x
    variable landings
    set shapes [metal2 $terminals $routes]
    set taken [dict create]
    foreach net $pins {
        set route [dict get $routes $net]
        if {![dict exists $route access]} {
            continue
        }
        set y [::template::htrack [dict get $route track]]
        set free 0
        foreach k [::template::inner_vtracks $width] {
            set x [::template::vtrack $k]
            if {$x - $pad_x < [dict get $route left] - 1e-6 || $x + $pad_x > [dict get $route right] + 1e-6} {
                continue
            }
            foreach landing $landings {
                lassign $landing half_x half_y
                set clear 1
                foreach shape $shapes {
                    lassign $shape owner x1 y1 x2 y2
                    if {$owner eq $net} {
                        continue
                    }
                    set dx [expr {max(0.0, $x1 - $x - $half_x, $x - $half_x - $x2)}]
                    set dy [expr {max(0.0, $y1 - $y - $half_y, $y - $half_y - $y2)}]
                    if {hypot($dx, $dy) < $::template::metal2_space - 1e-6} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set free 1
                    break
                }
            }
            if {$free} {
                break
            }
        }
        if {!$free} {
            dict set taken $net [dict get $route access]
        }
    }
    return $taken
}

# the Metal2 that paint draws for the routes, as {net x1 y1 x2 y2}
proc ::irloop::channel::metal2 {terminals routes} {
    variable pad_x
    variable riser
    set shapes {}
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {[dict get $terminal layer] ne "metal2" || ![dict exists $routes $net]} {
            continue
        }
        set x [dict get $terminal x]
        set y0 [dict get $terminal y]
        set ys [lsort -real -unique [lmap track [tracks_at [dict get $routes $net] $x] {::template::htrack $track}]]
        set far [expr {[dict get $terminal side] eq "bottom" ? [lindex $ys end] : [lindex $ys 0]}]
        foreach y [concat $y0 $ys] {
            lappend shapes [list $net [expr {$x - $pad_x}] [expr {$y - $riser}] [expr {$x + $pad_x}] [expr {$y + $riser}]]
        }
        lappend shapes [list $net [expr {$x - $riser}] [expr {min($y0, $far)}] [expr {$x + $riser}] [expr {max($y0, $far)}]]
    }
    dict for {net route} $routes {
        foreach pair [pairs $terminals $net] {
            lassign $pair x1 x2 layer
            if {$layer ne "metal2"} {
                continue
            }
            foreach track [tracks_at $route $x1] {
                if {$track in [tracks_at $route $x2]} {
                    set y [::template::htrack $track]
                    lappend shapes [list $net [expr {$x1 - $pad_x}] [expr {$y - $riser}] [expr {$x2 + $pad_x}] [expr {$y + $riser}]]
                }
            }
        }
        if {![dict exists $route jogs]} {
            continue
        }
        foreach x [dict get $route jogs] {
            set ys [lsort -real -unique [lmap track [tracks_at $route $x] {::template::htrack $track}]]
            foreach y $ys {
                lappend shapes [list $net [expr {$x - $pad_x}] [expr {$y - $riser}] [expr {$x + $pad_x}] [expr {$y + $riser}]]
            }
            lappend shapes [list $net [expr {$x - $riser}] [lindex $ys 0] [expr {$x + $riser}] [lindex $ys end]]
        }
    }
    return $shapes
}

# the tracks of a route that a riser at X joins: those of the segments
# that reach its column
proc ::irloop::channel::tracks_at {route x} {
    set tracks {}
    foreach segment [dict get $route segments] {
        if {![dict exists $segment from]
                || ($x > [dict get $segment from] - 1e-6 && $x < [dict get $segment to] + 1e-6)} {
            lappend tracks [dict get $segment track]
        }
    }
    return $tracks
}

# the group reversed end for end: the generated device is symmetric, so
# only its nets and devices change places
proc ::irloop::channel::reversed {group} {
    set contacts [lsort -real [dict get $group contacts]]
    set mirror [lsort -real [lmap x $contacts {expr {[dict get $group left] + [dict get $group right] - $x}}]]
    foreach x $contacts y $mirror {
        if {abs($x - $y) > 1e-6} {
            return {}
        }
    }
    foreach key {devices fingers nets gates_nets} {
        dict set group $key [lreverse [dict get $group $key]]
    }
    return $group
}

# the rows in one arrangement: the columns of chains in ORDER, each row's
# chain of a column reversed where FLIPS has its bit (column i: bit 2i
# for the nmos row, 2i + 1 for the pmos row); {} when a chain cannot be
# reversed
proc ::irloop::channel::arrange {columns order flips} {
    set rows {}
    foreach side {0 1} {
        set row {}
        foreach column $order {
            set chain [lindex $columns $column $side]
            if {$flips & (1 << (2 * $column + $side))} {
                set turned {}
                foreach group [lreverse $chain] {
                    set group [reversed $group]
                    if {$group eq ""} {
                        return {}
                    }
                    lappend turned $group
                }
                set chain $turned
            }
            lappend row {*}$chain
        }
        lappend rows $row
    }
    return $rows
}

# chain reversals of N columns, fewest first
proc ::irloop::channel::flips {n} {
    set masks {}
    for {set mask 0} {$mask < (1 << (2 * $n))} {incr mask} {
        set bits 0
        for {set value $mask} {$value} {set value [expr {$value >> 1}]} {
            incr bits [expr {$value & 1}]
        }
        lappend masks [list $bits $mask]
    }
    return [lmap pair [lsort -integer -index 0 $masks] {lindex $pair 1}]
}

# every order of N columns, the given order first
proc ::irloop::channel::orders {n} {
    if {$n <= 1} {
        return [list [expr {$n ? {0} : {}}]]
    }
    set result {}
    foreach rest [orders [expr {$n - 1}]] {
        for {set i [llength $rest]} {$i >= 0} {incr i -1} {
            lappend result [linsert $rest $i [expr {$n - 1}]]
        }
    }
    return $result
}

# draws a cell from its device chains: rows is {nmos_chains pmos_chains},
# each a list of chains; returns {sites routes}
proc ::irloop::channel::draw {cell table sizes rows align pins supplies} {
    variable arrangements_most
    set tracks {}
    for {set k 2} {$k <= 10} {incr k} {
        lappend tracks $k
    }
    lassign $rows nchains pchains
    set count [expr {max([llength $nchains], [llength $pchains])}]
    set grouped {}
    foreach chains [list $nchains $pchains] {
        set row {}
        for {set i 0} {$i < $count} {incr i} {
            foreach group [groups $cell [lindex $chains $i] $table $sizes] {
                dict set group gates_nets [dict get $group gates]
                dict set group column $i
                lappend row $group
            }
        }
        lappend grouped $row
    }
    set made [generate $cell $grouped]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        set pair {}
        foreach row $made {
            lappend pair [lmap group $row {if {[dict get $group column] != $i} continue; set group}]
        }
        lappend columns $pair
    }

    # the topology's own arrangement first, then chains reversed and
    # columns reordered, up to a fixed count
    set masks [flips $count]
    set tried 0
    set first ""
    set found ""
    foreach order [orders $count] {
        foreach mask $masks {
            if {$tried >= $arrangements_most} {
                break
            }
            set arranged [arrange $columns $order $mask]
            if {$arranged eq ""} {
                continue
            }
            incr tried
            if {[catch {
                lassign [place $cell $arranged $align] placed extent
                set sites [expr {int(ceil($extent / $::template::site_width - 1e-6))}]
                set width [::template::width $sites]
                set terminals [terminals $placed $supplies]
                set routes [reachable $cell $terminals $pins $width $tracks [blocks $placed $tracks]]
            } message options]} {
                if {[dict get $options -errorcode] ne "IRLOOP"} {
                    return -options $options $message
                }
                if {$first eq ""} {
                    set first $message
                }
                continue
            }
            set found [list $order $mask]
            break
        }
        if {$found ne "" || $tried >= $arrangements_most} {
            break
        }
    }
    if {$found eq ""} {
        return -code error -errorcode IRLOOP "$first, nor in any of $tried arrangements of its chains"
    }

    # the devices go where the chosen arrangement put them
    foreach group $placed {
        foreach row $made {
            foreach generated $row {
                if {[dict get $generated name] eq [dict get $group name]} {
                    ::irloop::draw::shift $generated [expr {[dict get $group left] - [dict get $generated left]}] 0
                }
            }
        }
    }
    paint $placed $terminals $routes $supplies
    return [list $sites $routes $placed]
}
