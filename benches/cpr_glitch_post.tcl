# post script of cpr_glitch: the largest excursion of CPR and of CPFN over
# the cycles of the run, and the worse of the two
# usage: tclsh benches/cpr_glitch_post.tcl

source [file join [file dirname [file normalize [info script]]] run_log.tcl]

namespace eval ::cpr_glitch {
    variable cycles 16
    variable nets {cpr cpfn}
}

proc ::cpr_glitch::fail {message} {
    return -code error "cpr_glitch: $message"
}

proc ::cpr_glitch::figures {text} {
    return [::run_log::figures $text cpr_glitch]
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
                if {![::run_log::is_number $value]} {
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
    set text [::run_log::read_run cpr_glitch]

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
