# well tap: n-tap in the NWell to VDD, substrate tap to VSS, no devices

namespace eval ::irloop::topology::tap {}

proc ::irloop::topology::tap::ports {} {
    return {VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::tap::devices {sizes} {
    return {}
}

proc ::irloop::topology::tap::model {} {
    return {kind tap outputs {}}
}

proc ::irloop::topology::tap::check {cell sizes} {
    if {[dict size $sizes] != 0} {
        ::irloop::fail "$cell has no devices to size"
    }
}

proc ::irloop::topology::tap::draw {cell sizes} {
    namespace import -force ::irloop::draw::rect
    set sites 2
    set width [::template::width $sites]
    set top $::template::row_height

    ::irloop::draw::begin $cell
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    # diffusion 0.24 from the sides keeps the NWell enclosure (NW.e) and
    # the substrate tap's pSD clear of a neighbour's n+ diffusion
    set x1 0.24
    set x2 [expr {$width - 0.24}]

    # n-tap below the VDD rail
    rect nsubdiff $x1 4.16 $x2 4.64
    rect nsubdiffcont [expr {$x1 + 0.07}] 4.23 [expr {$x2 - 0.07}] 4.57
    rect metal1 [expr {$x1 + 0.02}] 4.18 [expr {$x2 - 0.02}] $top

    # substrate tap above the VSS rail
    rect psubdiff $x1 0.40 $x2 0.88
    rect psubdiffcont [expr {$x1 + 0.07}] 0.47 [expr {$x2 - 0.07}] 0.81
    rect metal1 [expr {$x1 + 0.02}] 0 [expr {$x2 - 0.02}] 0.86

    set ports [dict create \
        VDD [list inout power metal1 [expr {$width / 2.0}] $top] \
        VSS [list inout ground metal1 [expr {$width / 2.0}] 0]]

    # the row's pSD stops 0.24 under the n-tap
    set psd [list 0 $::template::well_edge $width 3.92]
    ::irloop::draw::finish $cell $sites $ports $psd "CORE WELLTAP"
    return $sites
}
