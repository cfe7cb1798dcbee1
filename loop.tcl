# irloop in Magic batch mode: commands from IRLOOP_SCRIPT or standard input

set home [file dirname [file normalize [info script]]]
lappend auto_path [file join $home irloop]

proc irloop_stop {message} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}

if {[catch {package require irloop} message]} {
    irloop_stop $message
}
if {[catch {irloop::check_kit} message]} {
    irloop_stop $message
}

# the reader keeps its state in locals, so a command may set any global
proc irloop_read {} {
    global env
    if {[info exists env(IRLOOP_SCRIPT)] && $env(IRLOOP_SCRIPT) ne ""} {
        if {![file readable $env(IRLOOP_SCRIPT)]} {
            irloop_stop "irloop: cannot read IRLOOP_SCRIPT $env(IRLOOP_SCRIPT)"
        }
        set handle [open $env(IRLOOP_SCRIPT) r]
    } else {
        set handle stdin
    }

    # one complete command at a time, so an error stops at its own line
    set command {}
    while {[gets $handle line] >= 0} {
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {uplevel #0 $command} message]} {
            irloop_stop $message
        }
        set command {}
    }
    if {[string trim $command] ne ""} {
        irloop_stop "irloop: incomplete command at end of input"
    }
}

irloop_read
exit 0
