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

proc ::irloop::topology::inv::draw {cell sizes} {
    namespace import -force ::irloop::draw::rect
    set nf [dict get $sizes MN nf]
    set wn [dict get $sizes MN w]
    set wp [dict get $sizes MP w]
    set pitch $::irloop::draw::pitch

    # width: diffusion plus room for the input contact on the left
    set diffusion [expr {$pitch * $nf + 2 * $::irloop::draw::end}]
    set sites [expr {int(ceil(($diffusion + 0.60) / $::template::site_width - 1e-6))}]
    set width [::template::width $sites]
    set xc [expr {$width / 2.0}]

    # vertical placement: contact strips 0.18 clear of the rails, the pmos
    # 0.30 inside pSD and NWell, the nmos 0.30 clear of pSD
    set rail_in [expr {$::template::rail_width / 2.0 + 0.18}]
    set yn [expr {$rail_in + $wn / 2.0 - 0.07 + 0.20}]
    set yp [expr {$::template::row_height - $rail_in - $wp / 2.0 + 0.07 - 0.20}]
    if {$yn + $wn / 2.0 > $::template::well_edge - 0.30} {
        ::irloop::fail "MN of $cell is too wide for the row"
    }
    if {$yp - $wp / 2.0 < $::template::well_edge + 0.31} {
        ::irloop::fail "MP of $cell is too wide for the row"
    }

    ::irloop::draw::begin $cell
    set n [::irloop::draw::mos nmos mn $xc $yn $wn $nf]
    set p [::irloop::draw::mos pmos mp $xc $yp $wp $nf]
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    # supplies on even contacts, Y on odd ones
    set top $::template::row_height
    set i 0
    foreach xn [dict get $n contacts] xp [dict get $p contacts] {
        set x1 [expr {$xn - 0.13}]
        set x2 [expr {$xn + 0.13}]
        if {$i % 2 == 0} {
            rect metal1 $x1 0 $x2 [lindex [dict get $n strip] 1]
            rect metal1 $x1 [lindex [dict get $p strip] 0] $x2 $top
        } else {
            rect metal1 $x1 [lindex [dict get $n strip] 0] $x2 [lindex [dict get $p strip] 1]
        }
        incr i
    }

    # pins between the devices, on tracks 4 to 7
    set ya [::template::htrack 5]
    set yy [::template::htrack 6]
    if {[::template::htrack 4] - 0.08 < [lindex [dict get $n strip] 1] + 0.18
            || [::template::htrack 7] + 0.08 > [lindex [dict get $p strip] 0] - 0.18} {
        ::irloop::fail "$cell leaves no room for its pins between the devices"
    }

    # gates joined by a poly bar on track 5, contacted at the left for A
    foreach x [dict get $n gates] {
        rect poly [expr {$x - 0.065}] [dict get $n top] [expr {$x + 0.065}] [dict get $p bottom]
    }
    set xa [expr {[::template::vtrack 0] + 0.08}]
    set last [lindex [dict get $n gates] end]
    rect poly [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$ya + 0.15}]
    rect poly $xa [expr {$ya - 0.15}] [expr {$last + 0.065}] [expr {$ya + 0.15}]
    rect polycont [expr {$xa - 0.08}] [expr {$ya - 0.08}] [expr {$xa + 0.08}] [expr {$ya + 0.08}]

    # A on tracks 4 and 5, Y on tracks 6 and 7: two access points each
    rect metal1 [expr {[::template::vtrack 0] - 0.10}] [expr {[::template::htrack 4] - 0.08}] \
        [expr {$xa + 0.18}] [expr {$ya + 0.08}]

    # Y joined across its straps and reaching the Metal2 track to its right
    set odd [lrange [dict get $n contacts] 1 end-1]
    set first [lindex $odd 0]
    set column [expr {int(floor(([lindex $odd end] - $::template::vtrack_offset) / $::template::vtrack_pitch)) + 1}]
    set yx [::template::vtrack $column]
    rect metal1 [expr {$first - 0.13}] [expr {$yy - 0.08}] [expr {$yx + 0.10}] \
        [expr {[::template::htrack 7] + 0.08}]

    set ports [dict create \
        A   [list input signal metal1 [::template::vtrack 0] $ya] \
        Y   [list output signal metal1 $yx $yy] \
        VDD [list inout power metal1 [expr {$width / 2.0}] $top] \
        VSS [list inout ground metal1 [expr {$width / 2.0}] 0]]
    set psd [list 0 $::template::well_edge $width $top]
    ::irloop::draw::finish $cell $sites $ports $psd
    return $sites
}
