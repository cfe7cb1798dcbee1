# post script of the latch benches, against the sizes record of TGPL_X1
# usage: tclsh benches/agree.tcl BENCH ?-record FILE? ?-liberty FILE?

namespace eval ::agree {
    variable cells {tgpl dlhq dfrbp}
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench figure, stored figure, band: {pct P} is P % of the stored
    # value, {ps P} is P ps, {either P Q} is the larger of P % and Q ps
    variable agreements {
        setup_sweep {
            dq_min_ps_rise_tgpl        dq_min_rise_ps        {either 1 1}
            dq_min_ps_fall_tgpl        dq_min_fall_ps        {either 1 1}
            ckq_ps_rise_tgpl           ckq_rise_ps           {either 1 1}
            ckq_ps_fall_tgpl           ckq_fall_ps           {either 1 1}
            setup_ps_rise_tgpl         setup_rise_ps         {ps 2}
            setup_ps_fall_tgpl         setup_fall_ps         {ps 2}
            setup_liberty_ps_rise_tgpl setup_liberty_rise_ps {ps 2}
            setup_liberty_ps_fall_tgpl setup_liberty_fall_ps {ps 2}
        }
        hold {
            hold_ps_rise_tgpl          hold_rise_ps          {ps 2}
            hold_ps_fall_tgpl          hold_fall_ps          {ps 2}
        }
        energy {
            energy_fj_a6p25_tgpl       {energy_fJ 6.25}      {pct 1}
            energy_fj_a12p5_tgpl       {energy_fJ 12.5}      {pct 1}
            energy_fj_a25_tgpl         {energy_fJ 25}        {pct 1}
            energy_fj_a50_tgpl         {energy_fJ 50}        {pct 1}
            energy_fj_a100_tgpl        {energy_fJ 100}       {pct 1}
        }
        leakage {
            leakage_pw_tgpl            leakage_pW            {pct 1}
        }
        toggle {
            toggle_ghz_tgpl            toggle_GHz            {pct 2}
        }
        retention {}
    }

    # figures taken as the worse of rising and falling data
    variable worse {
        setup_sweep {dq_min_ps ckq_ps setup_ps setup_liberty_ps}
        hold {hold_ps}
    }
}

proc ::agree::fail {message} {
    return -code error $message
}

# a finite decimal number, as ngspice and the sizes record print them
proc ::agree::is_number {word} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc ::agree::read_text {path what} {
    if {![file readable $path]} {
        fail "agree: no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# name = number lines of a run log, the last value of each name
proc ::agree::figures {text bench} {
    if {![regexp -line "^DONE $bench\\s*$" $text]} {
        fail "agree: the $bench run did not finish"
    }
    if {[regexp -line {^FAULT (.*)$} $text -> why]} {
        fail "agree: $why"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::agree::bench_figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "agree: the run printed no $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        fail "agree: the run printed $name = $value, which is no number"
    }
    return $value
}

# the figures block of a sizes record at one corner
proc ::agree::stored {path corner} {
    set body {}
    foreach line [split [read_text $path "sizes record"] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict get $body figures $corner} figures]} {
        fail "agree: $path holds no figures at $corner"
    }
    return $figures
}

proc ::agree::stored_figure {figures key path} {
    if {[catch {dict get $figures {*}$key} value]} {
        fail "agree: $path stores no [join $key { at }]"
    }
    if {![is_number $value]} {
        fail "agree: $path stores [join $key { at }] = $value, which is no number"
    }
    return $value
}

proc ::agree::band {band stored} {
    lassign $band kind first second
    switch -- $kind {
        pct     { return [expr {$first / 100.0 * abs($stored)}] }
        ps      { return $first }
        either  { return [expr {max($first / 100.0 * abs($stored), $second)}] }
        default { fail "agree: unknown band $band" }
    }
}

# middle value of the hold table of TGPL_X1 for D rising or falling, whose
# indices must be the transitions that the hold deck drives
proc ::agree::liberty_hold {path sense} {
    set text [read_text $path Liberty]
    set start [string first "cell (TGPL_X1)" $text]
    if {$start < 0} {
        fail "agree: $path has no cell TGPL_X1"
    }
    set hold [string first "timing_type : hold_rising;" $text $start]
    set next [string first "cell (" $text [expr {$start + 1}]]
    if {$hold < 0 || ($next >= 0 && $hold > $next)} {
        fail "agree: $path has no hold_rising timing of TGPL_X1"
    }
    set begin [string first "${sense}_constraint" $text $hold]
    set end [string first "\}" $text $begin]
    if {$begin < 0 || $end < 0 || ($next >= 0 && $end > $next)} {
        fail "agree: $path has no ${sense}_constraint in the hold of TGPL_X1"
    }
    set table [string range $text $begin $end]
    foreach index {index_1 index_2} {
        if {![regexp "$index \\(\"(\[^\"\]*)\"\\)" $table -> values]} {
            fail "agree: the hold table of TGPL_X1 in $path has no $index"
        }
        set values [split [string map {" " ""} $values] ,]
        if {[llength $values] != 3 || [lindex $values 1] != 0.12} {
            fail "agree: the hold table of TGPL_X1 in $path has $index [join $values {, }], not a middle of 0.12 ns"
        }
    }
    if {![regexp {values\s*\(([^)]*)\)} $table -> rows]} {
        fail "agree: the hold table of TGPL_X1 in $path has no values"
    }
    set rows [regexp -all -inline {"[^"]*"} $rows]
    if {[llength $rows] != 3} {
        fail "agree: the hold table of TGPL_X1 in $path has [llength $rows] rows, not 3"
    }
    set row [split [string map {\" "" " " ""} [lindex $rows 1]] ,]
    set value [lindex $row 1]
    if {[llength $row] != 3 || ![is_number $value]} {
        fail "agree: the hold table of TGPL_X1 in $path has a garbled middle row"
    }
    return [format %.6g [expr {$value * 1000.0}]]
}

proc ::agree::line {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ::agree::run {argv} {
    variable cells
    variable root
    variable agreements
    variable worse
    set bench [lindex $argv 0]
    if {![dict exists $agreements $bench]} {
        fail "agree: unknown bench '$bench' (known: [join [dict keys $agreements] {, }])"
    }
    set options [dict create -record [file join $root cells TGPL_X1 TGPL_X1.sizes.tcl] -liberty {}]
    foreach {key value} [lrange $argv 1 end] {
        if {![dict exists $options $key]} {
            fail "agree: unknown option '$key'"
        }
        dict set options $key $value
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "agree: $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set short [dict get {tt typ ss slow ff fast} $::env(SIGNOFF_PROCESS)]
    set figures [figures [read_text [file join $::env(SIGNOFF_DIR) run.log] "run log"] $bench]

    # worse of the two senses
    if {[dict exists $worse $bench]} {
        foreach name [dict get $worse $bench] {
            foreach cell $cells {
                set rise [bench_figure $figures ${name}_rise_$cell]
                set fall [bench_figure $figures ${name}_fall_$cell]
                line ${name}_$cell [expr {max($rise, $fall)}]
            }
        }
    }

    # stored figures of TGPL_X1; the toggle rate is stored at the slow
    # process only
    set record [dict get $options -record]
    if {[llength [dict get $agreements $bench]]} {
        set stored [stored $record $short]
    }
    foreach {name key band} [dict get $agreements $bench] {
        if {$bench eq "toggle" && $::env(SIGNOFF_PROCESS) ne "ss"} {
            continue
        }
        set measured [bench_figure $figures $name]
        set kept [stored_figure $stored $key $record]
        set difference [expr {$measured - $kept}]
        line ${name}_stored $kept
        if {[lindex $band 0] eq "pct"} {
            line ${name}_diff_pct [expr {100.0 * $difference / abs($kept)}]
        } else {
            line ${name}_diff $difference
        }
        line ${name}_band [expr {$difference / [band $band $kept]}]
    }

    # Liberty hold at the middle of its table
    if {$bench eq "hold"} {
        set liberty [dict get $options -liberty]
        if {$liberty eq {}} {
            set liberty [file join $root lib irpulse_$corner.lib]
        }
        foreach sense {rise fall} {
            set measured [bench_figure $figures hold_liberty_point_ps_${sense}_tgpl]
            set table [liberty_hold $liberty $sense]
            line hold_liberty_ps_${sense}_tgpl $table
            line hold_liberty_ps_${sense}_tgpl_band [expr {($table - $measured) / [band {either 5 2} $measured]}]
        }
    }

    # retention: the worse value of each cell, the droop as a share of
    # the supply
    if {$bench eq "retention"} {
        set vdd $::env(SIGNOFF_VDD)
        foreach cell $cells {
            set droop 0.0
            set recovery 0.0
            foreach value {q0 q1} {
                set millivolts [bench_figure $figures retention_droop_mv_${value}_$cell]
                set droop [expr {max($droop, $millivolts / (10.0 * $vdd))}]
                set recovery [expr {max($recovery, [bench_figure $figures retention_recovery_ns_${value}_$cell])}]
            }
            line retention_droop_pct_$cell $droop
            line retention_recovery_ns_$cell $recovery
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::agree::run $argv} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
