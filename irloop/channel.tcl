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

    # two risers from opposite rows closer than this share no height
    variable reach {metal2 0.50 poly 0.48}
    # and must then end this many tracks apart
    variable apart {metal2 1 poly 2}

    # least Metal1 spacing and segment length (M1.b, M1.d)
    variable space  0.18
    variable length 0.45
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

# places the groups of each row from the left edge; a pair in ALIGN puts
# the first gate of an nmos device over the first gate of a pmos device,
# moving whichever group lies further left; returns the placed groups
# and the least cell width in um
proc ::irloop::channel::place {cell rows align} {
    variable nmos_strip_bottom
    variable pmos_poly_top
    variable device_gap
    variable nmos_side
    lassign $rows nrow prow

    # generate every device first; each is moved into place below
    set index 0
    set made {}
    foreach row [list $nrow $prow] kind {nmos pmos} {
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
            set geometry [::irloop::draw::shift $geometry [expr {-[dict get $geometry left]}] $dy]
            if {[llength [dict get $geometry contacts]] != [llength [dict get $group nets]]} {
                ::irloop::fail "generated device of [dict get $group devices] has the wrong contact count"
            }
            lappend list [dict merge $group $geometry]
        }
        lappend made $list
    }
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
            set group [::irloop::draw::shift $group [expr {round(($left - [dict get $group left]) * 200) / 200.0}] 0]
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
proc ::irloop::channel::access {span width risers} {
    variable pad_x
    lassign $span left right
    set best {}
    foreach k [::template::inner_vtracks $width] {
        set x [::template::vtrack $k]
        if {$x - $pad_x < 0.09 || $x + $pad_x > $width - 0.09} {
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

# one Metal1 segment a net on a track; returns {net {track k left L right R}}
#   tracks: list of k; blocks: k -> {{x1 x2} ...} where no wire may run
proc ::irloop::channel::route {cell terminals pins width tracks blocks} {
    variable pad_x
    variable reach
    variable apart
    variable space
    variable length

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
        set x [access [dict get $spans $net] $width $risers]
        if {$x eq ""} {
            ::irloop::fail "$cell has no inner Metal2 track for pin $net"
        }
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x - $pad_x)}] [expr {max($right, $x + $pad_x)}]]
        dict set accesses $net $x
    }
    dict for {net span} $spans {
        lassign $span left right
        if {$right - $left < $length} {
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
            dict set spans $net [list $left $right]
        }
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
    # no room
    set result [nearest $cell $spans $below $terminals $tracks $blocks]
    if {$result eq ""} {
        set result [left_edge $cell $spans $below $terminals $tracks $blocks]
    }
    dict for {net route} $result {
        if {[dict exists $accesses $net]} {
            dict set result $net access [dict get $accesses $net]
        }
    }
    return $result
}

# true when a net's poly pads on track K keep clear of blocked diffusion
proc ::irloop::channel::poly_clear {net k terminals blocks} {
    if {![dict exists $blocks poly.$k]} {
        return 1
    }
    foreach terminal $terminals {
        if {[dict get $terminal net] ne $net || [dict get $terminal layer] ne "poly"} {
            continue
        }
        set x [dict get $terminal x]
        if {![fits [list $x $x] [dict get $blocks poly.$k]]} {
            return 0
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

    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {![dict exists $routes $net]} {
            continue
        }
        set x [dict get $terminal x]
        set y0 [dict get $terminal y]
        set y1 [::template::htrack [dict get $routes $net track]]
        if {[dict get $terminal layer] eq "metal2"} {
            foreach y [list $y0 $y1] {
                rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
                rect metal2 [expr {$x - $pad_x}] [expr {$y - $riser}] [expr {$x + $pad_x}] [expr {$y + $riser}]
            }
            rect metal2 [expr {$x - $riser}] [expr {min($y0, $y1)}] [expr {$x + $riser}] [expr {max($y0, $y1)}]
        } else {
            # the riser is as wide as the gate, so a long gate leaves no notch
            set half [expr {[dict get $terminal length] / 2.0}]
            rect poly [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
            rect poly [expr {$x - $poly_pad}] [expr {$y1 - $poly_pad}] [expr {$x + $poly_pad}] [expr {$y1 + $poly_pad}]
            rect polycont [expr {$x - $cont}] [expr {$y1 - $cont}] [expr {$x + $cont}] [expr {$y1 + $cont}]
        }
    }

    dict for {net route} $routes {
        set y [::template::htrack [dict get $route track]]
        rect metal1 [dict get $route left] [expr {$y - $wire / 2}] [dict get $route right] [expr {$y + $wire / 2}]
    }
}

# draws a cell from its device chains: rows is {nmos_chains pmos_chains},
# each a list of chains; returns {sites routes}
proc ::irloop::channel::draw {cell table sizes rows align pins supplies} {
    set tracks {}
    for {set k 2} {$k <= 10} {incr k} {
        lappend tracks $k
    }
    set grouped {}
    foreach chains $rows {
        set row {}
        foreach chain $chains {
            foreach group [groups $cell $chain $table $sizes] {
                dict set group gates_nets [dict get $group gates]
                lappend row $group
            }
        }
        lappend grouped $row
    }
    lassign [place $cell $grouped $align] placed extent
    set sites [expr {int(ceil($extent / $::template::site_width - 1e-6))}]
    set width [::template::width $sites]

    set terminals [terminals $placed $supplies]
    set routes [route $cell $terminals $pins $width $tracks [blocks $placed $tracks]]
    paint $placed $terminals $routes $supplies
    return [list $sites $routes $placed]
}
