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

proc ::irloop::read_file {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# a data file read as a Tcl dict: whole-line comments dropped, never sourced
proc ::irloop::data_body {text} {
    set body {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            append body $line \n
        }
    }
    return $body
}

# written beside the target and renamed over it, so no reader sees half a file
proc ::irloop::write_file {file text} {
    file mkdir [file dirname $file]
    set handle [open $file.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $file.new $file
}

# for a fileevent on a child's pipe: -1 while the child runs, else its
# exit status as 0 or 1
proc ::irloop::pipe_status {pipe} {
    read $pipe
    if {![eof $pipe]} {
        return -1
    }
    fconfigure $pipe -blocking 1
    return [catch {close $pipe}]
}

# the kit's ngspice start-up file in FOLDER, with one thread a run
proc ::irloop::spiceinit {folder} {
    global env
    set text [read_file [file join $env(PDK_ROOT) $::irloop::kit libs.tech ngspice .spiceinit]]
    append text "\nset num_threads=1\nset ng_nomodcheck\n"
    write_file [file join $folder .spiceinit] $text
}

# the first line of an ngspice log that makes its results worthless
proc ::irloop::ngspice_problem {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|Too (few|many) parameters|failed!?\s*$}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            return [string trim $line]
        }
    }
    return ""
}

source [file join $::irloop::home tech template.tcl]
source [file join $::irloop::home tech corners.tcl]
source [file join $::irloop::home tech grid.tcl]
source [file join $::irloop::home irloop record.tcl]
source [file join $::irloop::home irloop netlist.tcl]
source [file join $::irloop::home irloop topology.tcl]
source [file join $::irloop::home irloop draw.tcl]
source [file join $::irloop::home irloop channel.tcl]
source [file join $::irloop::home irloop lef.tcl]
source [file join $::irloop::home irloop emit.tcl]
source [file join $::irloop::home irloop effort.tcl]
source [file join $::irloop::home irloop range.tcl]
source [file join $::irloop::home irloop measure.tcl]
source [file join $::irloop::home irloop report.tcl]
source [file join $::irloop::home irloop optimise.tcl]
source [file join $::irloop::home irloop run.tcl]
