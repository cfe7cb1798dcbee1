package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases pgen_pulse]
set script [file join $root benches pgen_pulse_post.tcl]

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

# runs the post script as signoff does, on a run log of TEXT, or in a
# folder without one; gives {status stdout stderr}
proc post_run {text} {
    set folder [file join [::tcltest::temporaryDirectory] post_pgen_pulse]
    file delete -force $folder
    file mkdir $folder
    if {$text ne {}} {
        set handle [open [file join $folder run.log] w]
        puts -nonewline $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set printed [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script > $printed 2> $errors}]
    unset ::env(SIGNOFF_DIR)
    set result [list $status]
    foreach file [list $printed $errors] {
        set handle [open $file r]
        lappend result [string trimright [read $handle] \n]
        close $handle
    }
    return $result
}

proc post {text} {
    lassign [post_run $text] status output message
    if {$status} {
        return -code error $message
    }
    return $output
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

set recorded [case run_slow.txt]

# a log of one case's crossings in ps; the other case is the recorded one
proc crossings {cpr_rise cpr_fall cpfn_fall cpfn_rise} {
    set text $::recorded
    foreach {name value} [list cpr_rise_ps_c20 $cpr_rise cpr_fall_ps_c20 $cpr_fall \
            cpfn_fall_ps_c20 $cpfn_fall cpfn_rise_ps_c20 $cpfn_rise] {
        set text [with $text $name $value]
    }
    return $text
}

# widths, swings and skews of the recorded run at slow
test post-recorded {every figure of the recorded run, from its crossings and peaks by hand} -body {
    set output [post $recorded]
    set result {}
    foreach {name expected tolerance} {
        cpr_width_ps_c20 643.513 1e-6
        cpfn_width_ps_c20 647.917 1e-6
        cpr_swing_pct_c20 100.8138889 1e-6
        cpfn_swing_pct_c20 101.1735926 1e-6
        lead_skew_ps_c20 -30.523 1e-6
        trail_skew_ps_c20 -34.927 1e-6
        lead_skew_pct_c20 4.7431831 1e-6
        trail_skew_pct_c20 5.4275516 1e-6
        cpr_width_ps_c10_26 639.778 1e-6
        cpfn_width_ps_c10_26 648.077 1e-6
        cpr_swing_pct_c10_26 100.8833333 1e-6
        cpfn_swing_pct_c10_26 101.0958241 1e-6
        lead_skew_ps_c10_26 -79.473 1e-6
        trail_skew_ps_c10_26 -87.772 1e-6
        lead_skew_pct_c10_26 12.4219651 1e-6
        trail_skew_pct_c10_26 13.7191338 1e-6
    } {
        lappend result [near [figure $output $name] $expected $tolerance]
    }
    lsort -unique $result
} -result ok

test post-rows {the post script prints exactly the figures of the pgen_pulse rows} -body {
    set handle [open [file join $root signoff irpulse.toml] r]
    set rows [regexp -all -inline -line {^figure = "pgen_pulse\.(\S+)"$} [read $handle]]
    close $handle
    set named [lsort [lmap {line name} $rows {set name}]]
    set printed [lsort [lmap {line name} [regexp -all -inline -line {^(\S+) = } [post $recorded]] {set name}]]
    list [llength $named] [expr {$named eq $printed}]
} -result {16 1}

# the narrower pulse, either way round: 9 ps on 180 ps is 5 %
test post-narrower-cpfn {CPFN the narrower pulse} -body {
    set output [post [crossings 109 309 100 280]]
    list [figure $output cpr_width_ps_c20] [figure $output cpfn_width_ps_c20] \
        [figure $output lead_skew_pct_c20] [format %.4f [figure $output trail_skew_pct_c20]]
} -result {200 180 5 16.1111}

test post-narrower-cpr {CPR the narrower pulse} -body {
    set output [post [crossings 109 289 100 300]]
    list [figure $output cpr_width_ps_c20] [figure $output cpfn_width_ps_c20] \
        [figure $output lead_skew_pct_c20] [format %.4f [figure $output trail_skew_pct_c20]]
} -result {180 200 5 6.1111}

test post-sign {a CPR that comes early gives a negative skew in ps and a positive share} -body {
    set output [post [crossings 82 282 100 280]]
    list [figure $output lead_skew_ps_c20] [figure $output lead_skew_pct_c20] \
        [figure $output trail_skew_ps_c20] [format %.4f [figure $output trail_skew_pct_c20]]
} -result {-18 10 2 1.1111}

# a skew of 18 ps on 180 ps is the limit
test post-past-limit {a skew just past 10 % of the narrower pulse comes out past it} -body {
    figure [post [crossings 108.0018 300 90 270]] lead_skew_pct_c20
} -result 10.001

test post-under-limit {a skew just under 10 % of the narrower pulse comes out under it} -body {
    figure [post [crossings 107.9982 300 90 270]] lead_skew_pct_c20
} -result 9.999

# broken runs: nothing is printed, and one line goes to stderr
test post-missing-crossing {a crossing missing without the deck's note voids the run, and no figure is printed} -body {
    post_run [with $recorded cpfn_rise_ps_c10_26 {}]
} -result {1 {} {pgen_pulse: the run printed no cpfn_rise_ps_c10_26}}

test post-missing-peak {a missing peak voids the run} -body {
    post_run [with $recorded cpr_peak_v_c20 {}]
} -result {1 {} {pgen_pulse: the run printed no cpr_peak_v_c20}}

test post-missing-supply {a missing supply voids the run} -body {
    post_run [with $recorded vdd_v {}]
} -result {1 {} {pgen_pulse: the run printed no vdd_v}}

test post-garbled {a crossing that is no number voids the run} -body {
    post_run [with $recorded cpr_rise_ps_c20 nan]
} -result {1 {} {pgen_pulse: the run printed cpr_rise_ps_c20 = nan, which is no number}}

test post-garbled-digits {a peak with two points voids the run} -body {
    post_run [with $recorded cpfn_low_v_c10_26 1.2.3]
} -result {1 {} {pgen_pulse: the run printed cpfn_low_v_c10_26 = 1.2.3, which is no number}}

test post-twice {a crossing printed twice voids the run} -body {
    post_run "$recorded\ncpr_fall_ps_c20 = 990\n"
} -result {1 {} {pgen_pulse: the run printed cpr_fall_ps_c20 2 times}}

test post-backwards {a pulse that ends before it starts voids the run} -body {
    post_run [crossings 300 100 90 270]
} -result {1 {} {pgen_pulse: a pulse of case c20 ends before it starts}}

test post-no-supply {a supply of 0 V voids the run} -body {
    post_run [with $recorded vdd_v 0]
} -result {1 {} {pgen_pulse: the run printed a supply of 0 V}}

test post-unfinished {a run without DONE is void} -body {
    post_run [string map {"DONE pgen_pulse" ""} $recorded]
} -result {1 {} {pgen_pulse: the run did not finish}}

test post-fault {a FAULT line voids the run} -body {
    post_run "FAULT pgen_pulse: CPR of case c20 stands at 1.2 V at the edge\n$recorded"
} -result {1 {} {pgen_pulse: CPR of case c20 stands at 1.2 V at the edge}}

test post-no-log {a run folder without its log fails} -body {
    lassign [post_run {}] status output message
    list $status $output [string match {pgen_pulse: no run log at *} $message]
} -result {1 {} 1}

test post-environment {the post script outside a run fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    list [catch {exec [info nameofexecutable] $script 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {pgen_pulse: SIGNOFF_DIR is not set}}

# runs the deck at typ_1p20V_25C on NETLIST as PGEN_X2, with the case
# files named by ARGS added
proc pulse_on {netlist args} {
    if {![file readable $netlist]} {
        return -code error "no netlist at $netlist; run signoff extract first"
    }
    set name [file rootname [file tail $netlist]]
    set folder [file join [::tcltest::temporaryDirectory] [join [list pgen_pulse $name {*}$args] _]]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set handle [open [file join $kit libs.tech ngspice .spiceinit] r]
    set init [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "$init\nset num_threads=1"
    close $handle
    set handle [open [file join $::root benches pgen_pulse.sp] r]
    set deck [read $handle]
    close $handle
    set header [list "* pgen_pulse on $name" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" ".include $netlist"]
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

proc standin {name args} {
    return [pulse_on [file join $::cases $name.spice] {*}$args]
}

# the stand-in's run, made once
proc hand {} {
    if {![info exists ::hand]} {
        set ::hand [standin stand_in]
    }
    return $::hand
}

# The stand-in's edges are written in its file. Under 20 fF on each net
# both far ends lag by the same half RC of the route, so the figures are
# those of the edges.
test bench-hand-c20 {the stand-in's figures under 20 fF on each net} -body {
    set output [post [hand]]
    set result {}
    foreach {name expected tolerance} {
        cpr_width_ps_c20 150 0.1
        cpfn_width_ps_c20 130 0.1
        cpr_swing_pct_c20 95 0.05
        cpfn_swing_pct_c20 93 0.05
        lead_skew_ps_c20 12 0.1
        trail_skew_ps_c20 32 0.1
        lead_skew_pct_c20 9.2308 0.1
        trail_skew_pct_c20 24.6154 0.1
    } {
        lappend result $name [near [figure $output $name] $expected $tolerance]
    }
    set result
} -result {cpr_width_ps_c20 ok cpfn_width_ps_c20 ok cpr_swing_pct_c20 ok cpfn_swing_pct_c20 ok lead_skew_ps_c20 ok trail_skew_ps_c20 ok lead_skew_pct_c20 ok trail_skew_pct_c20 ok}

# The routing's share of the far end's lag (43.7 ohm at 25 C) is 0.22 ps
# under 10 fF and 0.57 ps under 26 fF, and the 12 fF of latch inputs lag
# both nets alike, so CPFN comes 0.35 ps later at its far end than CPR.
test bench-hand-c10_26 {the stand-in's figures under 10 fF on CPR and 26 fF on CPFN} -body {
    set output [post [hand]]
    set result {}
    foreach {name expected tolerance} {
        cpr_width_ps_c10_26 150 0.1
        cpfn_width_ps_c10_26 130 0.1
        cpr_swing_pct_c10_26 95 0.05
        cpfn_swing_pct_c10_26 93 0.05
        lead_skew_ps_c10_26 11.65 0.1
        trail_skew_ps_c10_26 31.65 0.1
        lead_skew_pct_c10_26 8.9615 0.1
        trail_skew_pct_c10_26 24.3462 0.1
    } {
        lappend result $name [near [figure $output $name] $expected $tolerance]
    }
    set result
} -result {cpr_width_ps_c10_26 ok cpfn_width_ps_c10_26 ok cpr_swing_pct_c10_26 ok cpfn_swing_pct_c10_26 ok lead_skew_ps_c10_26 ok trail_skew_ps_c10_26 ok lead_skew_pct_c10_26 ok trail_skew_pct_c10_26 ok}

test bench-hand-clean {the stand-in's run finishes without a FAULT} -body {
    list [regexp -line {^FAULT} [hand]] [regexp -line {^DONE pgen_pulse$} [hand]]
} -result {0 1}

# figures that the deck printed in LOG, by name
proc printed {log} {
    lmap {line name} [regexp -all -inline -line {^([a-z][a-z0-9_]*) = \S+$} $log] {set name}
}

# The runt's case gives its swings, which the swing rows then judge, but
# no width and no skew, so the skew rows of that case have no figure and
# signoff counts them as not measured. The other case is whole.
test bench-runt {a CPR that stays under half the supply under 20 fF gives no crossing, width or skew of that case} -body {
    set log [standin stand_in_runt]
    set peak [figure $log cpr_peak_v_c20]
    lassign [post_run $log] status output message
    list [expr {$peak > 0.4 && $peak < 0.6}] \
        [regexp -line {^CPR of case c20 stays under half the supply$} $log] \
        [lsort [lsearch -all -inline [printed $log] *_ps_*]] \
        $status [lsort [printed $output]] $message \
        [expr {abs([figure $output cpr_swing_pct_c20] - 100.0 * $peak / 1.2) < 0.01}]
} -result {1 1 {cpfn_fall_ps_c10_26 cpfn_fall_ps_c20 cpfn_rise_ps_c10_26 cpfn_rise_ps_c20 cpr_fall_ps_c10_26 cpr_rise_ps_c10_26} 0 {cpfn_swing_pct_c10_26 cpfn_swing_pct_c20 cpfn_width_ps_c10_26 cpr_swing_pct_c10_26 cpr_swing_pct_c20 cpr_width_ps_c10_26 lead_skew_pct_c10_26 lead_skew_ps_c10_26 trail_skew_pct_c10_26 trail_skew_ps_c10_26} {} 1}

test bench-stuck {a CPR still high at the next edge gives no falling crossing, and neither case a width or a skew} -body {
    set log [standin stand_in_stuck]
    lassign [post_run $log] status output message
    list [regexp -all -line {^CPR of case c\S+ is still high at the next edge$} $log] \
        [lsort [lsearch -all -inline [printed $log] cpr_*_ps_*]] \
        $status [lsort [printed $output]] $message
} -result {2 {cpr_rise_ps_c10_26 cpr_rise_ps_c20} 0 {cpfn_swing_pct_c10_26 cpfn_swing_pct_c20 cpr_swing_pct_c10_26 cpr_swing_pct_c20} {}}

test post-explained {a crossing that the deck notes as missed leaves its case without width and skew} -body {
    set text "[with $recorded cpfn_fall_ps_c10_26 {}]\nCPFN of case c10_26 stays over half the supply\n"
    set text [with $text cpfn_rise_ps_c10_26 {}]
    lassign [post_run $text] status output message
    list $status [llength [printed $output]] [regexp -line {^cpfn_swing_pct_c10_26 = } $output] \
        [regexp -line {_c10_26 = } [join [lsearch -all -inline -regexp [split $output \n] {(width|skew)}] \n]] $message
} -result {0 10 1 0 {}}

test post-explained-other {a note for the other net does not explain a missing crossing} -body {
    post_run "[with $recorded cpfn_rise_ps_c10_26 {}]\nCPR of case c10_26 stays under half the supply\n"
} -result {1 {} {pgen_pulse: the run printed no cpfn_rise_ps_c10_26}}

test post-explained-case {a note for the other case does not explain a missing crossing} -body {
    post_run "[with $recorded cpfn_rise_ps_c10_26 {}]\nCPFN of case c20 stays over half the supply\n"
} -result {1 {} {pgen_pulse: the run printed no cpfn_rise_ps_c10_26}}

test bench-stops {a transient that stops early gives a FAULT, and the post script voids the run} -body {
    set log [standin stand_in stops]
    lassign [post_run $log] status output message
    list [regexp -line {^FAULT pgen_pulse: the transient stopped at 6E-09 s$} $log] \
        $status $output $message
} -result {1 1 {} {pgen_pulse: the transient stopped at 6E-09 s}}

# the real cell, as signoff extract wrote it
test bench-extracted {the deck on the extracted PGEN_X2 at typ runs clean and gives every figure} -body {
    set log [pulse_on [file join $root build extracted PGEN_X2.spice]]
    set output [post $log]
    set raw {vdd_v}
    foreach case {c20 c10_26} {
        foreach name {cpr_peak_v cpfn_low_v cpr_rise_ps cpr_fall_ps cpfn_fall_ps cpfn_rise_ps} {
            lappend raw ${name}_$case
        }
    }
    list [regexp -line {^FAULT} $log] [regexp -line {^DONE pgen_pulse$} $log] \
        [expr {[lsort [printed $log]] eq [lsort $raw]}] [llength [printed $output]]
} -result {0 1 1 16}

cleanupTests
