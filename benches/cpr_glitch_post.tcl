# post script of cpr_glitch: the largest excursion of CPR and of CPFN over
# the cycles of the run, and the worse of the two
# usage: tclsh benches/cpr_glitch_post.tcl

namespace eval ::cpr_glitch {
    variable cycles 16
    variable nets {cpr cpfn}
}

proc ::cpr_glitch::fail {message} {
    return -code error "cpr_glitch: $message"
}

proc ::cpr_glitch::is_number {word} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# every value printed under each name of the form NAME = VALUE
proc ::cpr_glitch::figures {text} {
    if {![regexp -line {^DONE cpr_glitch\s*$} $text]} {
        fail "the run did not finish"
    }
    if {[regexp -line {^FAULT (?:cpr_glitch: )?(.*)$} $text -> why]} {
        fail $why
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# the largest excursion of each net over every cycle, as printed, and the
# worse of the nets
proc ::cpr_glitch::largest {figures} {
    variable cycles
    variable nets
    set result [dict create]
    foreach net $nets {
        set worst {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set name ${net}_pct_c$cycle
            if {![dict exists $figures $name]} {
                fail "the run printed no $name"
            }
            foreach value [dict get $figures $name] {
                if {![is_number $value]} {
                    fail "the run printed $name = $value, which is no number"
                }
                if {$worst eq {} || $value > $worst} {
                    set worst $value
                }
            }
        }
        dict set result $net $worst
    }
    set both {}
    foreach net $nets {
        if {$both eq {} || [dict get $result $net] > $both} {
            set both [dict get $result $net]
        }
    }
    dict set result both $both
    return $result
}

proc ::cpr_glitch::run {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        fail "no run log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle

    # values go out as the deck printed them, so none is rounded onto a limit
    set largest [largest [figures $text]]
    puts "cpr_glitch_pct_cp3l = [dict get $largest cpr]"
    puts "cpfn_glitch_pct_cp3l = [dict get $largest cpfn]"
    puts "glitch_pct_cp3l = [dict get $largest both]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch ::cpr_glitch::run message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
