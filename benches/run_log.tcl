# the run log of a bench, read by its post script

namespace eval ::run_log {}

# a finite decimal number, as ngspice prints it
proc ::run_log::is_number {word} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# the text of run.log in the run folder that signoff gives
proc ::run_log::read_run {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        return -code error "$bench: SIGNOFF_DIR is not set"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        return -code error "$bench: no run log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# every value printed under each name of the form NAME = VALUE, from a run
# of BENCH that finished without a FAULT line
proc ::run_log::figures {text bench} {
    if {![regexp -line "^DONE $bench\\s*\$" $text]} {
        return -code error "$bench: the run did not finish"
    }
    if {[regexp -line "^FAULT (?:$bench: )?(.*)\$" $text -> why]} {
        return -code error "$bench: $why"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}
