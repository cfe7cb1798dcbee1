package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases cpr_glitch]
source [file join $root benches cpr_glitch_post.tcl]
source [file join $root tech cinv.tcl]

proc case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return -code error "no $name in: $output"
    }
    return $value
}

# TEXT with the value printed under NAME replaced, or the line dropped
proc with {text name value} {
    if {![regexp -line "^$name = \\S+$" $text]} {
        return -code error "no $name in the case"
    }
    if {$value eq {}} {
        regsub -line "^$name = \\S+\n" $text {} text
    } else {
        regsub -line "^$name = \\S+$" $text "$name = $value" text
    }
    return $text
}

# runs the post script as signoff does, on a run log of TEXT
proc post {text} {
    set folder [file join [::tcltest::temporaryDirectory] post_cpr_glitch]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches cpr_glitch_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        regexp -line {^cpr_glitch: .*$} $output output
        return -code error $output
    }
    return $output
}

set recorded [case run_slow.txt]

# largest of each net and the worse of the two
test post-recorded {the largest of each net over the recorded run at slow} -body {
    set output [post $recorded]
    list [figure $output cpr_glitch_pct_cp3l] [figure $output cpfn_glitch_pct_cp3l] [figure $output glitch_pct_cp3l]
} -result {2.28794 3.58215 3.58215}

test post-largest-early {the larger excursion of CPR in an early cycle} -body {
    figure [post [with [with $recorded cpr_pct_c3 6.5] cpr_pct_c12 6.4]] cpr_glitch_pct_cp3l
} -result 6.5

test post-largest-late {the larger excursion of CPR in a late cycle} -body {
    figure [post [with [with $recorded cpr_pct_c3 6.4] cpr_pct_c12 6.5]] cpr_glitch_pct_cp3l
} -result 6.5

test post-worse-cpr {CPR the worse net} -body {
    figure [post [with [with $recorded cpr_pct_c5 7.1] cpfn_pct_c5 7.0]] glitch_pct_cp3l
} -result 7.1

test post-worse-cpfn {CPFN the worse net} -body {
    figure [post [with [with $recorded cpr_pct_c5 7.0] cpfn_pct_c5 7.1]] glitch_pct_cp3l
} -result 7.1

test post-past-limit {an excursion just past 10 % comes out unrounded} -body {
    figure [post [with $recorded cpfn_pct_c9 10.0001]] glitch_pct_cp3l
} -result 10.0001

test post-twice {a cycle printed twice gives its larger value} -body {
    figure [post "$recorded\ncpr_pct_c0 = 8.5\n"] cpr_glitch_pct_cp3l
} -result 8.5

# broken runs
test post-missing {a cycle without its figure voids the run} -body {
    post [with $recorded cpr_pct_c15 {}]
} -returnCodes error -result {cpr_glitch: the run printed no cpr_pct_c15}

test post-garbled {a figure that is no number voids the run} -body {
    post [with $recorded cpfn_pct_c4 nan]
} -returnCodes error -result {cpr_glitch: the run printed cpfn_pct_c4 = nan, which is no number}

test post-garbled-digits {a figure with two points voids the run} -body {
    post [with $recorded cpr_pct_c7 1.2.3]
} -returnCodes error -result {cpr_glitch: the run printed cpr_pct_c7 = 1.2.3, which is no number}

test post-unfinished {a run without DONE is void} -body {
    post [string map {"DONE cpr_glitch" ""} $recorded]
} -returnCodes error -result {cpr_glitch: the run did not finish}

test post-fault {a FAULT line voids the run} -body {
    post "FAULT cpr_glitch: Q does not follow D at edge 2 but ends at 0 V\n$recorded"
} -returnCodes error -result {cpr_glitch: Q does not follow D at edge 2 but ends at 0 V}

test post-no-log {a run folder without its log fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] post_empty]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $root benches cpr_glitch_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $status [string match {cpr_glitch: no run log at *} $output]
} -result {1 1}

test post-environment {the post script outside a run fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    list [catch {exec [info nameofexecutable] [file join $root benches cpr_glitch_post.tcl] 2>@1} output] \
        [lindex [split $output \n] 0]
} -result {1 {cpr_glitch: SIGNOFF_DIR is not set}}

# a deck with its project includes written in, as signoff reads it
proc inline {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> file]} {
            lappend lines [inline [file join $::root $file]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# the deck on the extracted CP3L_X1 at slow_1p08V_125C, with the waveform
# of its main transient written by wrdata into the test's own folder;
# run once: {log file}
proc slow_run {} {
    if {[info exists ::slow_run]} {
        return $::slow_run
    }
    set folder [file join [::tcltest::temporaryDirectory] cpr_glitch_slow]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set handle [open [file join $kit libs.tech ngspice .spiceinit] r]
    set init [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "$init\nset num_threads=1"
    close $handle
    set wave [file join $folder wave.txt]
    set deck [inline [file join $::root benches cpr_glitch.sp]]
    set written "set wr_singlescale\nwrdata $wave v(ck) v(vdd_cp3l) v(xcp3l.cpr) v(xcp3l.cpfn) v(xcp3l.qd)\necho DONE cpr_glitch"
    if {![regsub -line {^echo DONE cpr_glitch$} $deck $written deck]} {
        return -code error "the deck has no DONE line"
    }
    set header [list "* cpr_glitch on the extracted CP3L_X1 at slow" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_ss" \
        ".temp 125" ".param vdd=1.08" \
        ".include [file join $::root build extracted INV_X2.spice]" \
        ".include [file join $::root build extracted CP3L_X1.spice]"]
    set handle [open [file join $folder run.sp] w]
    puts $handle "[join $header \n]\n[join [lrange [split $deck \n] 1 end] \n]"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    catch {exec ngspice -b [file join $folder run.sp] 2>@1} log
    unset ::env(SPICE_USERINIT_DIR)
    set ::slow_run [list $log $wave]
    return $::slow_run
}

# the waveform of cycles 4 to 6 of that run, read again in Tcl: the same
# windows and the same largest excursions as the deck printed
proc wave {} {
    set file [lindex [slow_run] 1]
    if {![file readable $file]} {
        return -code error "the slow run wrote no waveform: [lindex [slow_run] 0]"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {$line eq {}} {
            continue
        }
        if {[llength $line] != 6} {
            return -code error "a garbled row in $file: $line"
        }
        set time [lindex $line 0]
        if {$time >= 8.8e-9 && $time <= 15.2e-9} {
            lappend rows $line
        }
    }
    return $rows
}

# first time after FROM at which column COLUMN crosses LEVEL going up
# (rise) or down (fall), by linear interpolation
proc crossing {rows column level sense from} {
    set before {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time < $from} {
            continue
        }
        if {$before ne {}} {
            lassign $before then was
            if {($sense eq "rise" && $was < $level && $value >= $level) ||
                ($sense eq "fall" && $was > $level && $value <= $level)} {
                return [expr {$then + ($level - $was) / ($value - $was) * ($time - $then)}]
            }
        }
        set before [list $time $value]
    }
    return -code error "column $column never crosses $level ($sense) after $from"
}

proc value_at {rows column at} {
    set before {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $at && $before ne {}} {
            lassign $before then was
            return [expr {$was + ([lindex $row $column] - $was) / ($time - $then) * ($at - $then)}]
        }
        set before [list $time [lindex $row $column]]
    }
    return -code error "no sample at $at"
}

# rows with CPFN (column 4) turned into its distance from the supply
# (column 2), as CPR (column 3) already is from ground
proc away {rows} {
    lmap row $rows {
        lassign $row time ck supply cpr cpfn qd
        list $time $ck $supply $cpr [expr {$supply - $cpfn}] $qd
    }
}

proc peak {rows column from to} {
    set largest {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            set value [lindex $row $column]
            if {$largest eq {} || $value > $largest} {
                set largest $value
            }
        }
    }
    return $largest
}

# per cycle: the due net, the end of its pulse past the falling CK, and
# the largest excursion of each net in percent
proc cycles {} {
    set rows [away [wave]]
    set supply [lindex $rows 0 2]
    set half [expr {$supply / 2}]
    set rest [expr {0.01 * $supply}]
    set edge [crossing $rows 1 $half rise 0]
    set result {}
    foreach cycle {4 5 6} {
        set fall [crossing $rows 1 $half fall $edge]
        set next [crossing $rows 1 $half rise $fall]
        if {[value_at $rows 5 [expr {$edge - 0.1e-9}]] < $half} {
            lassign {cpr 3 cpfn 4} due column free other
        } else {
            lassign {cpfn 4 cpr 3} due column free other
        }
        set lead [crossing $rows $column $half rise $edge]
        set end [crossing $rows $column $rest fall $lead]
        set watch [expr {max($fall, $end)}]
        dict set result $cycle due $due
        dict set result $cycle past [expr {$end > $fall}]
        dict set result $cycle $due [expr {100 * [peak $rows $column $watch $next] / $supply}]
        dict set result $cycle $free [expr {100 * [peak $rows $other $edge $next] / $supply}]
        set edge $next
    }
    return $result
}

test wave-due {QD before each edge picks the due net, as the deck did} -body {
    set cycles [cycles]
    lmap cycle {4 5 6} {
        set printed [regexp -line "^cycle $cycle: D \[01\] QD \[01\] due on [string toupper [dict get $cycles $cycle due]]$" [lindex [slow_run] 0]]
        list [dict get $cycles $cycle due] $printed
    }
} -result {{cpfn 1} {cpfn 1} {cpr 1}}

test wave-past {each due pulse of these cycles ends past the falling CK} -body {
    set cycles [cycles]
    lmap cycle {4 5 6} {dict get $cycles $cycle past}
} -result {1 1 1}

test wave-excursions {each excursion read from the waveform is the printed one within 0.02 points} -body {
    set cycles [cycles]
    set result {}
    foreach cycle {4 5 6} {
        foreach net {cpr cpfn} {
            set read [dict get $cycles $cycle $net]
            set printed [figure [lindex [slow_run] 0] ${net}_pct_c$cycle]
            if {abs($read - $printed) <= 0.02} {
                lappend result ok
            } else {
                lappend result "$net in cycle $cycle: $read from the waveform, $printed printed"
            }
        }
    }
    set result
} -result {ok ok ok ok ok ok}

test wave-load {the design load is 16 times the input charge of the minimum inverter, which the cin_inverter bench recorded within 1 %} -body {
    set cin [figure $recorded cin_ff]
    set load [figure $recorded load_ff]
    set kept [expr {[::cinv::get slow] * 1e15}]
    list [expr {abs($load - 16 * $cin) <= 1e-4 * $load}] [expr {abs($cin - $kept) <= 0.01 * $kept}]
} -result {1 1}

# the deck on stand-ins whose excursions are known by hand


# runs the deck at typ_1p20V_25C on the stand-in CP3L_X1 of STANDIN, with
# the case files named by ARGS added
proc glitch_on {standin args} {
    set folder [file join [::tcltest::temporaryDirectory] [join [list cpr_glitch $standin {*}$args] _]]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set handle [open [file join $kit libs.tech ngspice .spiceinit] r]
    set init [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "$init\nset num_threads=1"
    close $handle
    set deck [inline [file join $::root benches cpr_glitch.sp]]
    set header [list "* cpr_glitch on a stand-in" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" \
        ".include [file join $::root build extracted INV_X2.spice]" \
        ".include [file join $::cases $standin.spice]"]
    foreach extra $args {
        lappend header ".include [file join $::cases $extra.spice]"
    }
    set handle [open [file join $folder run.sp] w]
    puts $handle "[join $header \n]\n[join [lrange [split $deck \n] 1 end] \n]"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    catch {exec ngspice -b [file join $folder run.sp] 2>@1} log
    unset ::env(SPICE_USERINIT_DIR)
    return $log
}

# D at the 16 edges of the deck; QD before edge k holds D of edge k - 1
set pattern {0 0 1 1 1 0 0 0 1 0 1 0 1 1 0 0}

# the stand-in's run, made once
proc hand {} {
    if {![info exists ::hand]} {
        set ::hand [glitch_on stand_in]
    }
    return $::hand
}

test bench-hand {every cycle gives the stand-in's excursions: CPR 3 % after QD at 0 and 7 % after QD at 1, CPFN 11 % and 5 %} -body {
    set log [hand]
    set result {}
    set stored 0
    for {set cycle 0} {$cycle < 16} {incr cycle} {
        set expected [expr {$stored ? {cpr 7 cpfn 5} : {cpr 3 cpfn 11}}]
        foreach net {cpr cpfn} {
            set printed [figure $log ${net}_pct_c$cycle]
            if {abs($printed - [dict get $expected $net]) > 0.01} {
                lappend result "$net in cycle $cycle: $printed, not [dict get $expected $net]"
            }
        }
        set stored [lindex $pattern $cycle]
    }
    lappend result [regexp -line {^FAULT} $log] [regexp -line {^DONE cpr_glitch$} $log]
} -result {0 1}

test bench-hand-post {the post script on the stand-in's run gives 7 % and 11 %} -body {
    set output [post [hand]]
    lmap name {cpr_glitch_pct_cp3l cpfn_glitch_pct_cp3l glitch_pct_cp3l} {
        format %.2f [figure $output $name]
    }
} -result {7.00 11.00 11.00}

test bench-dead {a latch that captures nothing gives a FAULT, and the post script voids the run} -body {
    set log [glitch_on stand_in_dead]
    list [regexp -line {^FAULT cpr_glitch: Q does not follow D at edge 2 but ends at} $log] \
        [regexp -line {^DONE cpr_glitch$} $log] [catch {post $log} message] \
        [string match {cpr_glitch: Q does not follow D at edge 2 *} $message]
} -result {1 1 1 1}

test bench-stops {a transient that stops early gives a FAULT, and the post script voids the run} -body {
    set log [glitch_on stand_in stops]
    list [regexp -line {^FAULT cpr_glitch: the transient stopped at 1.7E-08 s$} $log] \
        [catch {post $log} message] $message
} -result {1 1 {cpr_glitch: the transient stopped at 1.7E-08 s}}

cleanupTests
