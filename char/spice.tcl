# ngspice runs for the characteriser: decks, run folders and a pool of workers

namespace eval ::spice {
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable running 0
    variable queue {}
    variable done {}
    variable failures {}
    variable asked 0
    variable session [file join [file dirname [file normalize [info script]]] session.tcl]
}

proc ::spice::kit {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error "char: PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        return -code error "char: PDK_ROOT $env(PDK_ROOT) holds no ihp-sg13g2 kit"
    }
    return $kit
}

proc ::spice::header {corner} {
    variable options
    set row [::corners::get $corner]
    set models [file join [kit] libs.tech ngspice models cornerMOSlv.lib]
    return [join [list \
        ".lib $models [dict get $row lib]" \
        ".option $options" \
        ".temp [dict get $row temp]" \
        ".param vdd=[dict get $row vdd]"] \n]
}

# the subcircuit's ports, in order, from an extracted netlist
proc ::spice::ports {netlist cell} {
    if {![file readable $netlist]} {
        return -code error "char: no netlist for $cell ($netlist); run signoff extract first"
    }
    set text [::irloop::read_file $netlist]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return $ports
        }
    }
    return -code error "char: $netlist has no subcircuit $cell"
}


proc ::spice::write_deck {folder deck} {
    file delete -force $folder
    file mkdir $folder
    ::irloop::spiceinit $folder
    ::irloop::write_file [file join $folder deck.sp] $deck
}

# runs every {folder deck ?plan?} job, at most JOBS at a time; returns
# {folder log ...}, or stops on the first run that failed. A job with a
# plan is a search session, which char/session.tcl drives trial by trial.
proc ::spice::run_all {jobs workers} {
    variable running 0
    variable queue {}
    variable done {}
    variable failures {}
    global env
    set env(PDK) ihp-sg13g2
    foreach job $jobs {
        lassign $job folder deck plan
        write_deck $folder $deck
        if {$plan ne ""} {
            ::irloop::write_file [file join $folder plan.tcl] $plan
        }
        lappend queue $folder
    }
    set total [llength $queue]
    while {[llength $queue] || $running} {
        while {$running < $workers && [llength $queue]} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait ::spice::running
    }
    if {[llength $failures]} {
        return -code error "char: [llength $failures] of $total ngspice runs failed, first: [lindex $failures 0]"
    }
    return $done
}

proc ::spice::start {folder} {
    variable running
    global env
    set env(SPICE_USERINIT_DIR) $folder
    if {[file exists [file join $folder plan.tcl]]} {
        set program "'[info nameofexecutable]' '$::spice::session' plan.tcl"
    } else {
        set program "ngspice -b deck.sp"
    }
    # the shell stays until the run ends and holds the pipe open, so its end
    # of file marks a finished run; with exec it came at once, and the
    # blocking close held the whole pool until that one run ended
    set command [list sh -c "cd '$folder' && $program > run.log 2>&1"]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::spice::finished $pipe $folder]
    incr running
}

proc ::spice::finished {pipe folder} {
    variable running
    variable done
    variable failures
    set status [::irloop::pipe_status $pipe]
    if {$status < 0} {
        return
    }
    set log [file join $folder run.log]
    set text ""
    if {[file exists $log]} {
        set text [::irloop::read_file $log]
    }
    set problem [errors $text]
    if {$status} {
        lappend failures "$folder: ngspice exited with an error ($problem)"
    } elseif {$problem ne ""} {
        lappend failures "$folder: $problem"
    } else {
        lappend done $folder $text
    }
    incr running -1
}

# the first line of a log that makes its results worthless
proc ::spice::errors {text} {
    return [::irloop::ngspice_problem $text]
}

# {key value ...} from the lines "RESULT key value" of a log; every key in
# WANTED must be there with a number
proc ::spice::results {text wanted where} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} [string trim $line] -> key value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                return -code error "char: $where: $key = '$value' is not a number"
            }
            dict set found $key $value
        }
    }
    foreach key $wanted {
        if {![dict exists $found $key]} {
            return -code error "char: $where: no value for $key"
        }
    }
    return $found
}

proc ::spice::num {value} {
    return [format %.6g $value]
}

# ngspice in pipe mode, in the current folder, for a session of trials
proc ::spice::open_session {deck} {
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    ask $channel {"set wr_singlescale"}
    return $channel
}

# sends COMMANDS and copies ngspice's answer to standard output, stopping
# at the first line that makes it worthless
proc ::spice::ask {channel commands} {
    variable asked
    incr asked
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo SYNC $asked"
    set text ""
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq "SYNC $asked"} {
            set problem [errors $text]
            if {$problem ne ""} {
                return -code error "char: ngspice: $problem"
            }
            return $text
        }
        puts $line
        append text $line \n
    }
    return -code error "char: ngspice ended in the middle of a session"
}

proc ::spice::close_session {channel} {
    puts $channel quit
    while {[gets $channel line] >= 0} {
        puts $line
    }
    close $channel
}
