# the cell name's prefix chooses the topology; each lives in topology/NAME.tcl

namespace eval ::irloop::topology {
    variable prefixes {
        INV_   inv
        BUF_   buf
        TAP    tap
        FILL_  fill
        TGPL_  tgpl
        CP3L_  cp3l
        CSP3L_ csp3l
        PGEN_  pgen
    }
}

proc ::irloop::topology::of {cell} {
    variable prefixes
    if {![regexp {^[A-Z][A-Z0-9]*(_X[0-9]+(_[A-Z0-9]+)*)?$} $cell]} {
        ::irloop::fail "unknown cell '$cell'"
    }
    dict for {prefix name} $prefixes {
        if {$cell eq $prefix || ([string index $prefix end] eq "_" && [string match ${prefix}X* $cell])} {
            return $name
        }
    }
    ::irloop::fail "unknown cell '$cell'"
}

# loads the topology's file once and returns its namespace
proc ::irloop::topology::load {name} {
    set space ::irloop::topology::$name
    if {[namespace exists $space]} {
        return $space
    }
    set file [file join $::irloop::home irloop topology $name.tcl]
    if {![file exists $file]} {
        ::irloop::fail "topology '$name' is not built yet"
    }
    uplevel #0 [list source $file]
    return $space
}

proc ::irloop::topology::for_cell {cell} {
    return [load [of $cell]]
}

# the labelled net that holds the inverse of Q, which a bench sets with .ic
proc ::irloop::topology::storage {space} {
    if {[info commands ${space}::storage] eq ""} {
        ::irloop::fail "topology [namespace tail $space] names no storage node"
    }
    return [${space}::storage]
}

# procedures that every topology with a device table and channel rows
# shares; SPACE is the topology's namespace

proc ::irloop::topology::table_names {space} {
    set names {}
    foreach {name kind drain gate source bulk} [set ${space}::table] {
        lappend names $name
    }
    return $names
}

proc ::irloop::topology::table_devices {space sizes} {
    set devices {}
    foreach {name kind drain gate source bulk} [set ${space}::table] {
        set size [dict get $sizes $name]
        set l [expr {[dict exists $size l] ? [dict get $size l] : ""}]
        lappend devices [list $name sg13_lv_$kind $drain $gate $source $bulk \
            [dict get $size w] [dict get $size nf] $l]
    }
    return $devices
}

# every device of the table sized, and no other
proc ::irloop::topology::table_check {space cell sizes} {
    set names [table_names $space]
    foreach device $names {
        if {![dict exists $sizes $device]} {
            ::irloop::fail "sizes of $cell have no $device"
        }
    }
    foreach device [dict keys $sizes] {
        if {$device ni $names} {
            ::irloop::fail "sizes of $cell list $device, which [string toupper [namespace tail $space]] does not have"
        }
    }
}

# a cell of the channel router with the topology's signal ports as pins
# and its probed nets labelled; returns its sites
proc ::irloop::topology::channel_draw {space cell sizes} {
    set terminals [dict create]
    foreach {name kind drain gate source bulk} [set ${space}::table] {
        dict set terminals $name [list $kind $drain $gate $source]
    }
    set pins [dict create]
    dict for {port info} [${space}::ports] {
        if {[lindex $info 1] ni {power ground}} {
            dict set pins $port $info
        }
    }

    ::irloop::draw::begin $cell
    lassign [::irloop::channel::draw $cell $terminals $sizes [${space}::rows] [${space}::align] \
        [dict keys $pins] {VDD VSS}] sites routes
    set width [::template::width $sites]
    ::irloop::draw::rails $sites
    ::irloop::draw::nwell $sites

    set top $::template::row_height
    set ports [dict create]
    dict for {pin info} $pins {
        lassign $info direction use
        set route [dict get $routes $pin]
        dict set ports $pin [list $direction $use metal1 [dict get $route access] \
            [::template::htrack [dict get $route track]]]
    }
    dict set ports VDD [list inout power metal1 [expr {$width / 2.0}] $top]
    dict set ports VSS [list inout ground metal1 [expr {$width / 2.0}] 0]

    set labels [dict create]
    foreach net [${space}::probes] {
        set route [dict get $routes $net]
        dict set labels $net [list metal1 [expr {[dict get $route left] + $::irloop::channel::pad_x}] \
            [::template::htrack [dict get $route track]]]
    }
    ::irloop::draw::finish $cell $sites $ports [::template::psd_band $width] CORE $labels
    return $sites
}
