# inverter: Y = !A, fingered nmos MN and pmos MP, supplies on the outer contacts

namespace eval ::irloop::topology::inv {}

proc ::irloop::topology::inv::ports {} {
    return {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::inv::devices {sizes} {
    set mn [dict get $sizes MN]
    set mp [dict get $sizes MP]
    return [list \
        [list MN sg13_lv_nmos Y A VSS VSS [dict get $mn w] [dict get $mn nf]] \
        [list MP sg13_lv_pmos Y A VDD VDD [dict get $mp w] [dict get $mp nf]]]
}

proc ::irloop::topology::inv::model {} {
    return {kind combinational outputs {Y {function !A arcs {{A negative_unate}}}}}
}

proc ::irloop::topology::inv::check {cell sizes} {
    foreach device {MN MP} {
        if {![dict exists $sizes $device]} {
            ::irloop::fail "sizes of $cell have no $device"
        }
    }
    if {[dict size $sizes] != 2} {
        ::irloop::fail "sizes of $cell list devices other than MN and MP"
    }
    set nf [dict get $sizes MN nf]
    if {$nf != [dict get $sizes MP nf] || $nf % 2} {
        ::irloop::fail "$cell needs an even finger count, equal on MN and MP"
    }
}

# drawing range of every drive: the width of a finger, from the least to
# the widest that leaves room for the pins between the devices; any even
# finger count
proc ::irloop::topology::inv::range {drive load} {
    set wmin $::template::device_wmin
    return [dict create fixed {} groups [dict create \
        nmos [dict create devices {MN 1} per_finger 1 least 1 most [expr {0.91 / $wmin}]] \
        pmos [dict create devices {MP 1} per_finger 1 least 1 most [expr {1.33 / $wmin}]]]]
}

proc ::irloop::topology::inv::names {} {
    return {MN MP}
}

proc ::irloop::topology::inv::draw {cell sizes} {
    namespace import -force ::irloop::draw::rect
    set nf [dict get $sizes MN nf]
    set top $::template::row_height
    set well $::template::well_edge
    lassign $::template::via1_pad pad_long pad_short
    set pad_x [expr {$pad_long / 2.0}]
    set pad_y [expr {$pad_short / 2.0}]

    ::irloop::draw::begin $cell
    set n [::irloop::draw::mos nmos mn 0 1 [dict get $sizes MN w] $nf]
    set p [::irloop::draw::mos pmos mp 0 4 [dict get $sizes MP w] $nf]

    # output contact strips 0.38 clear of the rails
    set rail_in [expr {$::template::rail_width / 2.0 + 0.38}]
    set n [::irloop::draw::shift $n 0 [expr {$rail_in - [lindex [dict get $n strip] 0]}]]
    set p [::irloop::draw::shift $p 0 [expr {$top - $rail_in - [lindex [dict get $p strip] 1]}]]

    # A on tracks 4 and 5, the gate bar on track 5, Y on tracks 6 and 7
    set ya [::template::htrack 5]
    set a_low [expr {[::template::htrack 4] - $pad_y}]
    set a_high [expr {$ya + $pad_y}]
    set bar_low [expr {$ya - 0.15}]
    set bar_high [expr {$ya + 0.15}]
    set yy [::template::htrack 6]
    set y_low [expr {$yy - $pad_y}]
    set y_high [expr {[::template::htrack 7] + $pad_y}]

    # NWell space to N+ and enclosure of P+ Activ (NW.d, NW.c)
    lassign [dict get $n diffusion] - n_top
    lassign [dict get $p diffusion] p_bottom
    if {$n_top > $well - 0.31} {
        ::irloop::fail "MN of $cell is too wide for the row"
    }
    if {$p_bottom < $well + 0.31} {
        ::irloop::fail "MP of $cell is too wide for the row"
    }

    # Metal1 0.18 apart, GatPoly 0.07 from Activ (Gat.d)
    if {[lindex [dict get $n strip] 1] + 0.18 > $a_low || $n_top + 0.07 > $bar_low
            || [lindex [dict get $p strip] 0] - 0.18 < $y_high} {
        ::irloop::fail "$cell leaves no room for its pins between the devices"
    }

    # width: both diffusions centred, P+ Activ clear of the side edges
    set span [expr {max([dict get $n right] - [dict get $n left], [dict get $p right] - [dict get $p left])}]
    set sites [expr {int(ceil(($span + 2 * $::template::side_clearance) / $::template::site_width - 1e-6))}]
    set width [::template::width $sites]
    foreach device {n p} {
        set centre [expr {([dict get [set $device] left] + [dict get [set $device] right]) / 2.0}]
        set $device [::irloop::draw::shift [set $device] [expr {round(($width / 2.0 - $centre) * 200) / 200.0}] 0]
    }
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    # supplies on even contacts, Y on odd ones, joined by a bar on tracks 6 and 7
    set odd {}
    set i 0
    foreach x [dict get $n contacts] {
        lassign [dict get $n strip] low high
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $high
        } else {
            rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $y_high
            lappend odd $x
        }
        incr i
    }
    set i 0
    foreach x [dict get $p contacts] {
        lassign [dict get $p strip] low high
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $top
        } else {
            rect metal1 [expr {$x - 0.13}] $y_low [expr {$x + 0.13}] $high
            lappend odd $x
        }
        incr i
    }

    # Y's pad on the inner Metal2 track nearest the last output strap
    set odd [lsort -real $odd]
    set last [lindex $odd end]
    set column {}
    foreach k [::template::inner_vtracks $width] {
        set x [::template::vtrack $k]
        if {$x - $pad_x < 0.09 || $x + $pad_x > $width - 0.09} {
            continue
        }
        if {$column eq "" || abs($x - $last) < abs($column - $last) - 1e-6
                || (abs(abs($x - $last) - abs($column - $last)) < 1e-6 && $x > $column)} {
            set column $x
        }
    }
    if {$column eq ""} {
        ::irloop::fail "$cell has no inner Metal2 track for Y"
    }
    set y_left [expr {min([lindex $odd 0] - 0.13, $column - $pad_x)}]
    set y_right [expr {max($last + 0.13, $column + $pad_x)}]
    rect metal1 $y_left $y_low $y_right $y_high

    # gates joined by a poly bar on track 5, contacted on Metal2 track 1 for A
    set xa [::template::vtrack 1]
    foreach x [dict get $n gates] {
        rect poly [expr {$x - 0.065}] [dict get $n top] [expr {$x + 0.065}] $bar_high
    }
    foreach x [dict get $p gates] {
        rect poly [expr {$x - 0.065}] $bar_low [expr {$x + 0.065}] [dict get $p bottom]
    }
    set last_gate [expr {max([lindex [dict get $n gates] end], [lindex [dict get $p gates] end])}]
    rect poly [expr {$xa - 0.15}] $bar_low [expr {$last_gate + 0.065}] $bar_high
    rect polycont [expr {$xa - 0.08}] [expr {$ya - 0.08}] [expr {$xa + 0.08}] [expr {$ya + 0.08}]
    rect metal1 [expr {$xa - $pad_x}] $a_low [expr {$xa + $pad_x}] $a_high

    set ports [dict create \
        A   [list input signal metal1 $xa $ya] \
        Y   [list output signal metal1 $column $yy] \
        VDD [list inout power metal1 [expr {$width / 2.0}] $top] \
        VSS [list inout ground metal1 [expr {$width / 2.0}] 0]]
    set psd [::template::psd_band $width]
    ::irloop::draw::finish $cell $sites $ports $psd
    return $sites
}
