package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases benches]
source [file join $root benches agree.tcl]

set corners {
    typ  {SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2}
    slow {SIGNOFF_CORNER slow_1p08V_125C SIGNOFF_PROCESS ss SIGNOFF_VDD 1.08}
}

# runs the post script as signoff does, on a run log of TEXT
proc post {bench corner text args} {
    set folder [file join [::tcltest::temporaryDirectory] post_$bench]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    foreach {name value} [dict get $::corners $corner] {
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] [file join $::root benches agree.tcl] $bench {*}$args 2>@1} output]
    foreach name [concat SIGNOFF_DIR [dict keys [dict get $::corners $corner]]] {
        unset ::env($name)
    }
    if {$status} {
        regexp -line {^agree: .*$} $output output
        return -code error $output
    }
    return $output
}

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

set record [file join $cases record.tcl]

# the case record with one line changed, written to a file of its own
proc variant {name from to} {
    set file [file join [::tcltest::temporaryDirectory] $name.tcl]
    set text [case record.tcl]
    if {[string first $from $text] < 0} {
        return -code error "no '$from' in the case record"
    }
    set handle [open $file w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $file
}

# the worse of the two senses, taken either way round
test agree-worse-fall {a falling D that is slower gives the figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record] dq_min_ps_tgpl
} -result 261.83

test agree-worse-rise {a rising D that is slower gives the figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record] dq_min_ps_dlhq
} -result 203.495

test agree-worse-setup {the later of two setups is the worse} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record] setup_ps_dfrbp
} -result 124.004

test agree-diff {the difference is the bench less the stored figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record] setup_ps_rise_tgpl_diff
} -result -0.449

test agree-band-share {a D-Q over 100 ps has a band of 1 % of its stored value} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record] dq_min_ps_rise_tgpl_band
} -result -0.168443

test agree-band-percent {the larger of 1 % and 1 ps, above 100 ps} -body {
    ::agree::band {either 1 1} 262.11
} -result 2.6211

test agree-band-time {the larger of 1 % and 1 ps, below 100 ps} -body {
    ::agree::band {either 1 1} 50.0
} -result 1

test agree-band-liberty {the larger of 5 % and 2 ps, either way round} -body {
    list [::agree::band {either 5 2} 30.0] [::agree::band {either 5 2} 412.0]
} -result {2 20.6}

# the Liberty hold
test agree-liberty-middle {the middle of each hold table, in ps} -body {
    list [::agree::liberty_hold [file join $cases liberty_hold.lib] rise] \
        [::agree::liberty_hold [file join $cases liberty_hold.lib] fall]
} -result {411.094 338.047}

test agree-liberty-hold {the Liberty hold less the bench's, over its band} -body {
    figure [post hold typ [case hold_run.txt] -record $record -liberty [file join $cases liberty_hold.lib]] \
        hold_liberty_ps_rise_tgpl_band
} -result -0.0439806

test agree-liberty-committed {the committed Liberty of both corners has the table} -body {
    list [::agree::liberty_hold [file join $root lib irpulse_typ_1p20V_25C.lib] rise] \
        [::agree::liberty_hold [file join $root lib irpulse_slow_1p08V_125C.lib] fall]
} -match glob -result {4* 5*}

foreach {name message} {
    liberty_index.lib   {agree: the hold table of TGPL_X1 in * has index_2 0.01, 0.1, 0.35, not a middle of 0.12 ns}
    liberty_garbled.lib {agree: the hold table of TGPL_X1 in * has a garbled middle row}
    liberty_other.lib   {agree: * has no cell TGPL_X1}
    no_such.lib         {agree: no Liberty at *}
} {
    test agree-$name "a bad Liberty ($name) voids the run" -body {
        post hold typ [case hold_run.txt] -record $record -liberty [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

# energy, leakage and the toggle rate against their stored shares
test agree-energy {energy as a share of the stored value} -body {
    figure [post energy typ [case energy_run.txt] -record $record] energy_fj_a25_tgpl_diff_pct
} -result 0.182149

test agree-toggle-typ {no toggle rate is stored at typ, so none is read} -body {
    post toggle typ [case toggle_run.txt] -record [variant no_toggle "toggle_GHz 0.9217" ""]
} -result {}

test agree-toggle-slow {the toggle rate is held at slow} -body {
    figure [post toggle slow [case toggle_run.txt] -record $record] toggle_ghz_tgpl_diff_pct
} -result 0.90051

test agree-toggle-missing {a record without the slow toggle rate voids the run} -body {
    post toggle slow [case toggle_run.txt] -record [variant no_toggle "toggle_GHz 0.9217" ""]
} -returnCodes error -match glob -result {agree: * stores no toggle_GHz}

# retention, the worse value either way round
test agree-retention-droop {the droop of Q at 0, as a share of the supply} -body {
    figure [post retention slow [case retention_run.txt]] retention_droop_pct_tgpl
} -result 5

test agree-retention-recovery {the slower recovery, of Q at 1} -body {
    list [figure [post retention slow [case retention_run.txt]] retention_recovery_ns_tgpl] \
        [figure [post retention slow [case retention_run.txt]] retention_recovery_ns_dlhq]
} -result {0.07 0.04}

# stored figures missing or garbled, and broken runs
test agree-record-missing {a record without a figure voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [variant missing "ckq_fall_ps 358.12" ""]
} -returnCodes error -match glob -result {agree: *missing.tcl stores no ckq_fall_ps}

test agree-record-garbled {a record whose figure is no number voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [variant garbled "ckq_fall_ps 358.12" "ckq_fall_ps 358.1.2"]
} -returnCodes error -match glob -result {agree: *garbled.tcl stores ckq_fall_ps = 358.1.2, which is no number}

test agree-record-none {a missing record voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {agree: no sizes record at *}

test agree-fault {a FAULT line of the deck voids the run} -body {
    post setup_sweep typ "FAULT setup_sweep: no pulse on CP of TGPL_X1\n[case setup_sweep_run.txt]" -record $record
} -returnCodes error -result {agree: setup_sweep: no pulse on CP of TGPL_X1}

test agree-unfinished {a run that stopped before DONE is void} -body {
    post setup_sweep typ [string map {"DONE setup_sweep" ""} [case setup_sweep_run.txt]] -record $record
} -returnCodes error -result {agree: the setup_sweep run did not finish}

test agree-garbled {a figure printed as no number voids the run} -body {
    post setup_sweep typ [string map {"ckq_ps_fall_tgpl = 358.057" "ckq_ps_fall_tgpl = nan"} [case setup_sweep_run.txt]] -record $record
} -returnCodes error -result {agree: the run printed ckq_ps_fall_tgpl = nan, which is no number}

test agree-unprinted {a figure the run did not print voids it} -body {
    post setup_sweep typ [string map {"setup_ps_fall_dfrbp = 124.004" ""} [case setup_sweep_run.txt]] -record $record
} -returnCodes error -result {agree: the run printed no setup_ps_fall_dfrbp}

test agree-unknown {an unknown bench stops} -body {
    post nobench typ "" -record $record
} -returnCodes error -match glob -result {agree: unknown bench 'nobench' *}

test agree-environment {a run without its corner stops} -body {
    exec [info nameofexecutable] [file join $root benches agree.tcl] setup_sweep
} -returnCodes error -match glob -result {agree: SIGNOFF_* is not set*}

# the retention deck on stand-ins, whose Q recovers through 10 kohm, as a
# hand calculation: R C ln 3 with the deck's own load

# a deck with its project includes written in, as signoff reads it
proc inline {path} {
    set lines {}
    foreach line [split [string trimright [case $path] \n] \n] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> file]} {
            lappend lines [inline [file join $::root $file]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# runs the retention deck at typ_1p20V_25C on the stand-in cells of STANDIN
proc retention_on {standin} {
    set folder [file join [::tcltest::temporaryDirectory] retention_$standin]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set handle [open [file join $kit libs.tech ngspice .spiceinit] r]
    set init [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "$init\nset num_threads=1"
    close $handle
    set deck [inline [file join $::root benches retention.sp]]
    set header [list "* retention on stand-ins" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" \
        ".include [file join $::root build extracted INV_X2.spice]" \
        ".include [file join $::cases $standin.spice]"]
    set handle [open [file join $folder run.sp] w]
    puts $handle "[join $header \n]\n[join [lrange [split $deck \n] 1 end] \n]"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b [file join $folder run.sp] 2>@1} log]
    unset ::env(SPICE_USERINIT_DIR)
    return $log
}

test bench-retention-rc {the recovery of a stand-in's Q is R C ln 3 for either value} -body {
    set log [retention_on stand_in]
    set expected [expr {10e3 * [figure $log load_ff] * 1e-15 * log(3) * 1e9}]
    lmap value {q0 q1} {
        set recovery [figure $log retention_recovery_ns_${value}_tgpl]
        expr {abs($recovery - $expected) <= 0.01 * $expected}
    }
} -result {1 1}

test bench-retention-weak {a Q that does not come back gives a FAULT and no figure} -body {
    set log [retention_on stand_in_weak]
    list [regexp -line {^FAULT retention: Q of tgpl never came back} $log] \
        [regexp {retention_recovery_ns_q0_tgpl} $log] [regexp -line {^DONE retention} $log]
} -result {1 0 1}

cleanupTests
