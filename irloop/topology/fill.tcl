# row filler: rails, NWell and the pSD band, no devices; X1, X2 and X4 count sites

namespace eval ::irloop::topology::fill {}

proc ::irloop::topology::fill::ports {} {
    return {VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::fill::devices {sizes} {
    return {}
}

proc ::irloop::topology::fill::model {} {
    return {kind physical outputs {}}
}

proc ::irloop::topology::fill::sites {cell} {
    if {![regexp {^FILL_X([1-9][0-9]*)$} $cell -> sites]} {
        ::irloop::fail "unknown cell '$cell'"
    }
    return $sites
}

proc ::irloop::topology::fill::check {cell sizes} {
    sites $cell
    if {[dict size $sizes] != 0} {
        ::irloop::fail "$cell has no devices to size"
    }
}

# no devices, so nothing to range over
proc ::irloop::topology::fill::range {drive load} {
    return {groups {} fixed {}}
}

proc ::irloop::topology::fill::names {} {
    return {}
}

proc ::irloop::topology::fill::draw {cell sizes} {
    set sites [sites $cell]
    set width [::template::width $sites]
    set top $::template::row_height

    ::irloop::draw::begin $cell
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    set ports [dict create \
        VDD [list inout power metal1 [expr {$width / 2.0}] $top] \
        VSS [list inout ground metal1 [expr {$width / 2.0}] 0]]
    set psd [::template::psd_band $width]
    ::irloop::draw::finish $cell $sites $ports $psd "CORE SPACER"
    return $sites
}
