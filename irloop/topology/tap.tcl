# well tap: n-tap in the NWell to VDD, substrate tap to VSS, no devices

namespace eval ::irloop::topology::tap {}

proc ::irloop::topology::tap::ports {} {
    return {VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::tap::devices {sizes} {
    return {}
}

proc ::irloop::topology::tap::model {} {
    return {kind physical outputs {}}
}

proc ::irloop::topology::tap::check {cell sizes} {
    if {[dict size $sizes] != 0} {
        ::irloop::fail "$cell has no devices to size"
    }
}

# no devices, so nothing to range over
proc ::irloop::topology::tap::range {drive load} {
    return {groups {} fixed {}}
}

proc ::irloop::topology::tap::names {} {
    return {}
}

proc ::irloop::topology::tap::draw {cell sizes} {
    namespace import -force ::irloop::draw::rect
    set sites 2
    set width [::template::width $sites]
    set top $::template::row_height

    ::irloop::draw::begin $cell
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    # the n-tap sits 0.24 from the sides (NW.e, the NWell stops at the edge),
    # the substrate tap's P+ Activ as far as any other
    set n1 0.24
    set n2 [expr {$width - $n1}]
    set p1 $::template::side_clearance
    set p2 [expr {$width - $p1}]

    # n-tap below the VDD rail
    rect nsubdiff $n1 4.16 $n2 4.64
    rect nsubdiffcont [expr {$n1 + 0.07}] 4.23 [expr {$n2 - 0.07}] 4.57
    rect metal1 [expr {$n1 + 0.02}] 4.18 [expr {$n2 - 0.02}] $top

    # substrate tap above the VSS rail, tall enough for its pSD (pSD.k)
    rect psubdiff $p1 0.40 $p2 1.02
    rect psubdiffcont [expr {$p1 + 0.07}] 0.47 [expr {$p2 - 0.07}] 0.95
    rect metal1 [expr {$p1 + 0.02}] 0 [expr {$p2 - 0.02}] 1.00

    set ports [dict create \
        VDD [list inout power metal1 [expr {$width / 2.0}] $top] \
        VSS [list inout ground metal1 [expr {$width / 2.0}] 0]]

    # the row's pSD stops 0.24 under the n-tap
    set psd [list 0 $::template::well_edge $width 3.92]
    ::irloop::draw::finish $cell $sites $ports $psd "CORE WELLTAP"
    return $sites
}
