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
set cp3l [file join $cases record_cp3l.tcl]

# the case record (of TGPL_X1 unless named) with one line changed, written
# to a file of its own
proc variant {name from to {source record.tcl}} {
    set file [file join [::tcltest::temporaryDirectory] $name.tcl]
    set text [case $source]
    if {[string first $from $text] < 0} {
        return -code error "no '$from' in the case record $source"
    }
    set handle [open $file w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $file
}

# the worse of the two senses, taken either way round
test agree-worse-fall {a falling D that is slower gives the figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] dq_min_ps_tgpl
} -result 261.83

test agree-worse-rise {a rising D that is slower gives the figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] dq_min_ps_dlhq
} -result 203.495

test agree-worse-setup {the later of two setups is the worse} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] setup_ps_dfrbp
} -result 124.004

test agree-diff {the difference is the bench less the stored figure} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] setup_ps_rise_tgpl_diff
} -result -0.449

test agree-band-share {a D-Q over 100 ps has a band of 1 % of its stored value} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] dq_min_ps_rise_tgpl_band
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
    list [::agree::liberty_hold [file join $cases liberty_hold.lib] TGPL_X1 rise] \
        [::agree::liberty_hold [file join $cases liberty_hold.lib] TGPL_X1 fall]
} -result {411.094 338.047}

test agree-liberty-cp3l-middle {the middle of each hold table of CP3L_X1, ahead of TGPL_X1 in the file} -body {
    list [::agree::liberty_hold [file join $cases liberty_hold.lib] CP3L_X1 rise] \
        [::agree::liberty_hold [file join $cases liberty_hold.lib] CP3L_X1 fall]
} -result {297.969 410.312}

test agree-liberty-hold {the Liberty hold less the bench's, over its band} -body {
    figure [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]] \
        hold_liberty_ps_rise_tgpl_band
} -result -0.0439806

test agree-liberty-cp3l-hold {the Liberty hold of CP3L_X1 less the bench's, over its band} -body {
    set output [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_liberty_ps_rise_cp3l] [figure $output hold_liberty_ps_rise_cp3l_band] \
        [figure $output hold_liberty_ps_fall_cp3l_band]
} -result {297.969 -9.70746 0.0641565}

test agree-liberty-cp3l-past {a Liberty hold of CP3L_X1 just over 5 % from the bench's is past its band} -body {
    figure [post hold typ [string map {"hold_liberty_point_ps_fall_other_cp3l = 409.0" "hold_liberty_point_ps_fall_other_cp3l = 390.7"} \
        [case hold_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]] \
        hold_liberty_ps_fall_cp3l_band
} -result 1.00394

test agree-liberty-cp3l-unprinted {a run without the liberty point of CP3L_X1 is void} -body {
    post hold typ [string map {"hold_liberty_point_ps_fall_other_cp3l = 409.0" ""} [case hold_run.txt]] \
        -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]
} -returnCodes error -result {agree: the run printed no hold_liberty_point_ps_fall_other_cp3l}

# the hold of each sense is the worse of Q stored at the other value and
# at the captured one
test agree-hold-same-worse {Q stored at the captured value holds CP3L_X1 longer} -body {
    set output [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_ps_rise_cp3l] [figure $output hold_liberty_point_ps_rise_cp3l] [figure $output hold_ps_fall_dfrbp]
} -result {596.3 579 -50.2}

test agree-hold-other-worse {Q stored at the other value holds TGPL_X1 longer} -body {
    set output [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_ps_rise_tgpl] [figure $output hold_liberty_point_ps_rise_tgpl] [figure $output hold_ps_fall_cp3l]
} -result {407.5 412 350.9}

test agree-hold-same-unprinted {a run without the hold of Q stored at the captured value is void} -body {
    post hold typ [string map {"hold_ps_fall_same_dlhq = 391.7" ""} [case hold_run.txt]] \
        -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]
} -returnCodes error -result {agree: the run printed no hold_ps_fall_same_dlhq}

test agree-hold-same-garbled {a hold of Q stored at the captured value printed as no number voids the run} -body {
    post hold typ [string map {"hold_liberty_point_ps_rise_same_cp3l = 579.0" "hold_liberty_point_ps_rise_same_cp3l = 5.7.9"} \
        [case hold_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]
} -returnCodes error -result {agree: the run printed hold_liberty_point_ps_rise_same_cp3l = 5.7.9, which is no number}

test agree-liberty-same {the Liberty hold less the bench's with Q stored at the captured value, over its band} -body {
    set output [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_liberty_ps_rise_same_cp3l_band] [figure $output hold_liberty_ps_fall_same_cp3l_band]
} -result {-9.70746 1.59537}

test agree-liberty-same-past {a Liberty hold just over 5 % under the hold with Q stored at the captured value is past its band} -body {
    set output [post hold typ [string map {"hold_liberty_point_ps_fall_same_cp3l = 380.0" "hold_liberty_point_ps_fall_same_cp3l = 432.0"} \
        [case hold_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_liberty_ps_fall_same_cp3l_band] [figure $output hold_liberty_ps_fall_cp3l_band]
} -result {-1.00407 -1.00407}

test agree-liberty-same-inside {a Liberty hold just under 5 % under the hold with Q stored at the captured value is inside its band} -body {
    figure [post hold typ [string map {"hold_liberty_point_ps_fall_same_cp3l = 380.0" "hold_liberty_point_ps_fall_same_cp3l = 431.8"} \
        [case hold_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]] \
        hold_liberty_ps_fall_same_cp3l_band
} -result -0.995276

test agree-liberty-committed {the committed Liberty of both corners has the table} -body {
    list [::agree::liberty_hold [file join $root lib irpulse_typ_1p20V_25C.lib] TGPL_X1 rise] \
        [::agree::liberty_hold [file join $root lib irpulse_slow_1p08V_125C.lib] TGPL_X1 fall]
} -match glob -result {4* 5*}

test agree-liberty-committed-cp3l {the committed Liberty of both corners has the table of CP3L_X1} -body {
    list [::agree::liberty_hold [file join $root lib irpulse_typ_1p20V_25C.lib] CP3L_X1 rise] \
        [::agree::liberty_hold [file join $root lib irpulse_slow_1p08V_125C.lib] CP3L_X1 fall]
} -match glob -result {5* 6*}

foreach {name message} {
    liberty_index.lib   {agree: the hold table of TGPL_X1 in * has index_2 0.01, 0.1, 0.35, not a middle of 0.12 ns}
    liberty_garbled.lib {agree: the hold table of TGPL_X1 in * has a garbled middle row}
    liberty_other.lib   {agree: * has no cell TGPL_X1}
    no_such.lib         {agree: no Liberty at *}
    liberty_no_cp3l.lib {agree: * has no cell CP3L_X1}
    liberty_cp3l_garbled.lib {agree: the hold table of CP3L_X1 in * has a garbled middle row}
} {
    test agree-$name "a bad Liberty ($name) voids the run" -body {
        post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

# the Liberty's least CK pulses against the bench's with 60 fF on Q
test agree-liberty-pulse {the middle of each min_pulse_width table, in ps} -body {
    lmap {cell sense} {CP3L_X1 rise CP3L_X1 fall TGPL_X1 rise TGPL_X1 fall} {
        ::agree::liberty_pulse [file join $cases liberty_pulse.lib] $cell $sense
    }
} -result {232.109 433.672 197.109 296.797}

test agree-pulse-two-rows {a min_pulse_width table of two rows is refused} -body {
    set row {"0.228125, 0.232109, 0.300078"}
    set text [string map [list $row "$row, $row"] [case liberty_pulse.lib]]
    ::agree::liberty_pulse [makeFile $text two_rows.lib] CP3L_X1 rise
} -returnCodes error -match glob -result {agree: the min_pulse_width table of CP3L_X1 in *two_rows.lib has 2 rows, not 1}

test agree-pulse-band {the Liberty's least CK high and low times less the bench's, over their band} -body {
    set output [post pulse_width typ [case pulse_width_run.txt] -record $record -record $cp3l \
        -liberty [file join $cases liberty_pulse.lib]]
    lmap name {pulse_high_liberty_ps_cp3l_band pulse_low_liberty_ps_cp3l_band pulse_high_liberty_ps_tgpl_band \
            pulse_low_liberty_ps_tgpl_band} {figure $output $name}
} -result {-8.59942 -4.03164 -3.4218 0.867178}

test agree-pulse-past {a Liberty low time just over 5 % under the bench's is past its band} -body {
    figure [post pulse_width typ [string map {"pulse_low_ps_tgpl = 284.463" "pulse_low_ps_tgpl = 312.42"} \
        [case pulse_width_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_pulse.lib]] \
        pulse_low_liberty_ps_tgpl_band
} -result -1.00013

test agree-pulse-inside {a Liberty low time just under 5 % under the bench's is inside its band} -body {
    figure [post pulse_width typ [string map {"pulse_low_ps_tgpl = 284.463" "pulse_low_ps_tgpl = 312.41"} \
        [case pulse_width_run.txt]] -record $record -record $cp3l -liberty [file join $cases liberty_pulse.lib]] \
        pulse_low_liberty_ps_tgpl_band
} -result -0.99952

test agree-pulse-unprinted {a run without the least CK low time of CP3L_X1 is void} -body {
    post pulse_width typ [string map {"pulse_low_ps_cp3l = 543.164" ""} [case pulse_width_run.txt]] \
        -record $record -record $cp3l -liberty [file join $cases liberty_pulse.lib]
} -returnCodes error -result {agree: the run printed no pulse_low_ps_cp3l}

test agree-pulse-fault {a run whose search did not bracket its answer is void} -body {
    post pulse_width typ "FAULT pulse_width: CK high for the wide end misses on cp3l\n[case pulse_width_run.txt]" \
        -record $record -record $cp3l -liberty [file join $cases liberty_pulse.lib]
} -returnCodes error -result {agree: pulse_width: CK high for the wide end misses on cp3l}

foreach {name message} {
    liberty_pulse_index.lib   {agree: the min_pulse_width table of TGPL_X1 in * has index_1 0.01, 0.1, 0.35, not a middle of 0.12 ns}
    liberty_pulse_garbled.lib {agree: the min_pulse_width table of CP3L_X1 in * has a garbled row}
    liberty_hold.lib          {agree: * has no min_pulse_width timing of TGPL_X1}
    no_such.lib               {agree: no Liberty at *}
} {
    test agree-pulse-$name "a bad Liberty ($name) voids the pulse_width run" -body {
        post pulse_width typ [case pulse_width_run.txt] -record $record -record $cp3l -liberty [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

# energy, leakage and the toggle rate against their stored shares
test agree-energy {energy as a share of the stored value} -body {
    figure [post energy typ [case energy_run.txt] -record $record -record $cp3l] energy_fj_a25_tgpl_diff_pct
} -result 0.182149

test agree-toggle-typ {no toggle rate is stored at typ, so none is read} -body {
    post toggle typ [case toggle_run.txt] -record [variant no_toggle "toggle_GHz 0.9217" ""] -record $cp3l
} -result {}

test agree-toggle-slow {the toggle rate is held at slow} -body {
    figure [post toggle slow [case toggle_run.txt] -record $record -record $cp3l] toggle_ghz_tgpl_diff_pct
} -result 0.90051

test agree-toggle-missing {a record without the slow toggle rate voids the run} -body {
    post toggle slow [case toggle_run.txt] -record [variant no_toggle "toggle_GHz 0.9217" ""] -record $cp3l
} -returnCodes error -match glob -result {agree: * stores no toggle_GHz}

# CP3L_X1 held to its own record beside TGPL_X1
test agree-cp3l-worse-fall {a falling D that is slower gives the least D-Q of CP3L_X1} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] dq_min_ps_cp3l
} -result 255.132

test agree-cp3l-worse-rise {a rising D that is slower gives the CK-Q of CP3L_X1} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] ckq_ps_cp3l
} -result 450.682

test agree-cp3l-diff {the setup of CP3L_X1 less its stored setup} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record -record $cp3l] setup_ps_fall_cp3l_diff
} -result 0.071

test agree-cp3l-band-past {a D-Q just over 1 % from the stored value is past its band} -body {
    figure [post setup_sweep typ [case setup_sweep_run.txt] -record $record \
        -record [variant dq_past "dq_min_rise_ps 187.16" "dq_min_rise_ps 185.39" record_cp3l.tcl]] dq_min_ps_rise_cp3l_band
} -result 1.00167

test agree-cp3l-setup-past {a Liberty setup 2.01 ps from the stored value is past its band} -body {
    set output [post setup_sweep typ [case setup_sweep_run.txt] -record $record \
        -record [variant setup_past "setup_liberty_fall_ps -106.33" "setup_liberty_fall_ps -108.596" record_cp3l.tcl]]
    list [figure $output setup_liberty_ps_fall_cp3l_diff] [figure $output setup_liberty_ps_fall_cp3l_band]
} -result {2.01 1.005}

test agree-cp3l-unprinted {a run without a figure of CP3L_X1 is void} -body {
    post setup_sweep typ [string map {"dq_min_ps_fall_cp3l = 255.132" ""} [case setup_sweep_run.txt]] -record $record -record $cp3l
} -returnCodes error -result {agree: the run printed no dq_min_ps_fall_cp3l}

test agree-cp3l-garbled {a figure of CP3L_X1 printed as no number voids the run} -body {
    post setup_sweep typ [string map {"ckq_ps_rise_cp3l = 450.682" "ckq_ps_rise_cp3l = 450.6x2"} [case setup_sweep_run.txt]] \
        -record $record -record $cp3l
} -returnCodes error -result {agree: the run printed ckq_ps_rise_cp3l = 450.6x2, which is no number}

test agree-cp3l-hold {the hold of CP3L_X1 less its stored hold, the rising D with Q stored at the captured value the worse} -body {
    set output [post hold typ [case hold_run.txt] -record $record -record $cp3l -liberty [file join $cases liberty_hold.lib]]
    list [figure $output hold_ps_cp3l] [figure $output hold_ps_tgpl] [figure $output hold_ps_rise_cp3l_diff] \
        [figure $output hold_ps_fall_cp3l_diff]
} -result {596.3 407.5 369.22 0.66}

test agree-cp3l-energy {the energy of CP3L_X1 as a share of its stored value} -body {
    figure [post energy typ [case energy_run.txt] -record $record -record $cp3l] energy_fj_a25_cp3l_diff_pct
} -result 0.295664

test agree-cp3l-energy-past {an energy just over 1 % above the stored value is past its band} -body {
    figure [post energy typ [string map {"energy_fj_a100_cp3l = 88.30" "energy_fj_a100_cp3l = 89.14"} [case energy_run.txt]] \
        -record $record -record $cp3l] energy_fj_a100_cp3l_band
} -result 1.0085

test agree-cp3l-toggle {the toggle rate of CP3L_X1 is held at slow} -body {
    figure [post toggle slow [case toggle_run.txt] -record $record -record $cp3l] toggle_ghz_cp3l_diff_pct
} -result -0.230238

test agree-cp3l-toggle-missing {a CP3L_X1 record without the slow toggle rate voids the run} -body {
    post toggle slow [case toggle_run.txt] -record $record -record [variant no_toggle_cp3l "toggle_GHz 0.6515" "" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *no_toggle_cp3l.tcl stores no toggle_GHz}

test agree-cp3l-record-missing {a CP3L_X1 record without a figure voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record $record -record [variant missing_cp3l "ckq_rise_ps 450.67" "" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *missing_cp3l.tcl stores no ckq_rise_ps}

test agree-cp3l-record-garbled {a CP3L_X1 record whose figure is no number voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record $record \
        -record [variant garbled_cp3l "ckq_rise_ps 450.67" "ckq_rise_ps 450,67" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *garbled_cp3l.tcl stores ckq_rise_ps = 450,67, which is no number}

test agree-record-unnamed {a record that names no cell voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record $record -record [variant unnamed "cell CP3L_X1" "" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *unnamed.tcl names no cell}

test agree-record-garbled-text {a record that is no dictionary voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record $record -record [variant stray "cell CP3L_X1" "cell CP3L_X1 stray" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *stray.tcl is no sizes record}

test agree-record-other {the record of a cell that the benches do not run voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record $record -record [variant other "cell CP3L_X1" "cell CP3L_X4" record_cp3l.tcl]
} -returnCodes error -match glob -result {agree: *other.tcl is the record of CP3L_X4, which the latch benches do not hold}

# retention, the worse value either way round
test agree-retention-droop {the droop of Q at 0, as a share of the supply} -body {
    figure [post retention slow [case retention_run.txt]] retention_droop_pct_tgpl
} -result 5

test agree-retention-recovery {the slower recovery, of Q at 1} -body {
    list [figure [post retention slow [case retention_run.txt]] retention_recovery_ns_tgpl] \
        [figure [post retention slow [case retention_run.txt]] retention_recovery_ns_dlhq]
} -result {0.07 0.04}

test agree-retention-cp3l {CP3L_X1 droops more at 1 and recovers slower at 0, the other way round from TGPL_X1} -body {
    set output [post retention slow [case retention_run.txt]]
    list [figure $output retention_droop_pct_cp3l] [figure $output retention_recovery_ns_cp3l]
} -result {3 0.21}

# stored figures missing or garbled, and broken runs
test agree-record-missing {a record without a figure voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [variant missing "ckq_fall_ps 358.12" ""] -record $cp3l
} -returnCodes error -match glob -result {agree: *missing.tcl stores no ckq_fall_ps}

test agree-record-garbled {a record whose figure is no number voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [variant garbled "ckq_fall_ps 358.12" "ckq_fall_ps 358.1.2"] -record $cp3l
} -returnCodes error -match glob -result {agree: *garbled.tcl stores ckq_fall_ps = 358.1.2, which is no number}

test agree-record-none {a missing record voids the run} -body {
    post setup_sweep typ [case setup_sweep_run.txt] -record [file join $cases no_such.tcl] -record $cp3l
} -returnCodes error -match glob -result {agree: no sizes record at *}

test agree-fault {a FAULT line of the deck voids the run} -body {
    post setup_sweep typ "FAULT setup_sweep: no pulse on CP of TGPL_X1\n[case setup_sweep_run.txt]" -record $record -record $cp3l
} -returnCodes error -result {agree: setup_sweep: no pulse on CP of TGPL_X1}

test agree-unfinished {a run that stopped before DONE is void} -body {
    post setup_sweep typ [string map {"DONE setup_sweep" ""} [case setup_sweep_run.txt]] -record $record -record $cp3l
} -returnCodes error -result {agree: the setup_sweep run did not finish}

test agree-garbled {a figure printed as no number voids the run} -body {
    post setup_sweep typ [string map {"ckq_ps_fall_tgpl = 358.057" "ckq_ps_fall_tgpl = nan"} [case setup_sweep_run.txt]] -record $record -record $cp3l
} -returnCodes error -result {agree: the run printed ckq_ps_fall_tgpl = nan, which is no number}

test agree-unprinted {a figure the run did not print voids it} -body {
    post setup_sweep typ [string map {"setup_ps_fall_dfrbp = 124.004" ""} [case setup_sweep_run.txt]] -record $record -record $cp3l
} -returnCodes error -result {agree: the run printed no setup_ps_fall_dfrbp}

test agree-unknown {an unknown bench stops} -body {
    post nobench typ "" -record $record -record $cp3l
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
    lmap cell {tgpl tgpl cp3l cp3l} value {q0 q1 q0 q1} {
        set recovery [figure $log retention_recovery_ns_${value}_$cell]
        expr {abs($recovery - $expected) <= 0.01 * $expected}
    }
} -result {1 1 1 1}

# the watch after the release is 6 ns long
test bench-retention-weak {a Q that does not come back is given the whole watch, which fails its row, and no FAULT} -body {
    set log [retention_on stand_in_weak]
    list [regexp -line {^NOTE retention: Q of tgpl was not back} $log] \
        [regexp -line {^NOTE retention: Q of cp3l was not back} $log] \
        [figure $log retention_recovery_ns_q0_tgpl] [figure $log retention_recovery_ns_q0_cp3l] \
        [regexp -line {^FAULT} $log] [regexp -line {^DONE retention} $log]
} -result {1 1 6 6 0 1}

cleanupTests
