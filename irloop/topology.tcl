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
