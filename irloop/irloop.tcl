package require Tcl 8.6
package provide irloop 0.1

namespace eval ::irloop {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
}

# one-line errors, all through here
proc ::irloop::fail {message} {
    return -code error -errorcode IRLOOP "irloop: $message"
}

source [file join $::irloop::home tech template.tcl]
source [file join $::irloop::home tech corners.tcl]
source [file join $::irloop::home irloop record.tcl]
source [file join $::irloop::home irloop netlist.tcl]
source [file join $::irloop::home irloop topology.tcl]
source [file join $::irloop::home irloop draw.tcl]
source [file join $::irloop::home irloop lef.tcl]
source [file join $::irloop::home irloop emit.tcl]
