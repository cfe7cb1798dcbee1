# one search session: tclsh char/session.tcl plan.tcl, started in the run
# folder that holds deck.sp

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] irloop]
package require irloop
foreach part {spice combinational sequential} {
    source [file join $here $part.tcl]
}

if {[catch {
    set plan [::irloop::read_file [lindex $argv 0]]
    set channel [::spice::open_session deck.sp]
    ::seq::session $plan [list ::seq::simulate $channel [::seq::vdd [dict get $plan corner]]]
    ::spice::close_session $channel
} message]} {
    puts "Error: [lindex [split $message \n] 0]"
    exit 1
}
