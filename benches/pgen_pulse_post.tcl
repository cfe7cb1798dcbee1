# usage: tclsh benches/pgen_pulse_post.tcl, in a run folder given by SIGNOFF_DIR

source [file join [file dirname [file normalize [info script]]] run_log.tcl]

namespace eval ::pgen_pulse {
    variable cases {c20 c10_26}
    variable crossings {cpr_rise_ps cpr_fall_ps cpfn_fall_ps cpfn_rise_ps}
}

proc ::pgen_pulse::fail {message} {
    return -code error "pgen_pulse: $message"
}

# the one value printed under NAME
proc ::pgen_pulse::value {figures name} {
    if {![dict exists $figures $name]} {
        fail "the run printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "the run printed $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![::run_log::is_number $value]} {
        fail "the run printed $name = $value, which is no number"
    }
    return $value
}

proc ::pgen_pulse::figures {text} {
    return [::run_log::figures $text pgen_pulse]
}

# the notes of TEXT that explain a missing crossing, by net and case
proc ::pgen_pulse::explained {text} {
    set found {}
    foreach {- net case} [regexp -all -inline -line \
            {^(CPR|CPFN) of case (\S+) (?:stays (?:under|over) half the supply|is still (?:high|low) at the next edge)$} $text] {
        lappend found [string tolower $net] $case
    }
    return $found
}

# widths, swings and skews of every case as a list of names and values.
# The swings come from the peaks and are always given. A case whose pulse
# misses half the supply, as the deck's note for it says, gives no width
# and no skew, so the rows that need them have no figure; a crossing
# missing without such a note voids the whole run.
proc ::pgen_pulse::derive {figures {notes {}}} {
    variable cases
    variable crossings
    set supply [value $figures vdd_v]
    if {$supply <= 0} {
        fail "the run printed a supply of $supply V"
    }
    set result {}
    foreach case $cases {
        set cpr_peak_v [value $figures cpr_peak_v_$case]
        set cpfn_low_v [value $figures cpfn_low_v_$case]
        lappend result \
            cpr_swing_pct_$case [expr {100.0 * $cpr_peak_v / $supply}] \
            cpfn_swing_pct_$case [expr {100.0 * ($supply - $cpfn_low_v) / $supply}]

        set missing 0
        foreach name $crossings {
            if {![dict exists $figures ${name}_$case]} {
                set net [lindex [split $name _] 0]
                if {![dict exists $notes $net] || $case ni [dict get $notes $net]} {
                    fail "the run printed no ${name}_$case"
                }
                set missing 1
                continue
            }
            set $name [value $figures ${name}_$case]
        }
        if {$missing} {
            continue
        }
        set cpr_width [expr {$cpr_fall_ps - $cpr_rise_ps}]
        set cpfn_width [expr {$cpfn_rise_ps - $cpfn_fall_ps}]
        if {$cpr_width <= 0 || $cpfn_width <= 0} {
            fail "a pulse of case $case ends before it starts"
        }
        set narrower [expr {min($cpr_width, $cpfn_width)}]

        # skews are signed, positive where CPR comes later
        set lead [expr {$cpr_rise_ps - $cpfn_fall_ps}]
        set trail [expr {$cpr_fall_ps - $cpfn_rise_ps}]
        lappend result \
            cpr_width_ps_$case $cpr_width \
            cpfn_width_ps_$case $cpfn_width \
            lead_skew_ps_$case $lead \
            trail_skew_ps_$case $trail \
            lead_skew_pct_$case [expr {100.0 * abs($lead) / $narrower}] \
            trail_skew_pct_$case [expr {100.0 * abs($trail) / $narrower}]
    }
    return $result
}

proc ::pgen_pulse::run {} {
    set text [::run_log::read_run pgen_pulse]

    # Everything is derived before anything is printed. Ten digits drop the
    # float noise of the differences and keep every digit that ngspice printed.
    set notes {}
    foreach {net case} [explained $text] {
        dict lappend notes $net $case
    }
    set result [derive [figures $text] $notes]
    foreach {name value} $result {
        puts "$name = [format %.10g $value]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch ::pgen_pulse::run message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
