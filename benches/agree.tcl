# post script of the latch benches, against the sizes records of TGPL_X1
# and CP3L_X1
# usage: tclsh benches/agree.tcl BENCH ?-record FILE ...? ?-liberty FILE?

namespace eval ::agree {
    variable cells {tgpl dlhq dfrbp cp3l}
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the project's cells on the benches, whose sizes records they hold
    variable recorded {tgpl TGPL_X1 cp3l CP3L_X1}

    # bench figure less the cell's tag, stored figure, band: {pct P} is
    # P % of the stored value, {ps P} is P ps, {either P Q} is the larger
    # of P % and Q ps
    variable agreements {
        setup_sweep {
            dq_min_ps_rise        dq_min_rise_ps        {either 1 1}
            dq_min_ps_fall        dq_min_fall_ps        {either 1 1}
            ckq_ps_rise           ckq_rise_ps           {either 1 1}
            ckq_ps_fall           ckq_fall_ps           {either 1 1}
            setup_ps_rise         setup_rise_ps         {ps 2}
            setup_ps_fall         setup_fall_ps         {ps 2}
            setup_liberty_ps_rise setup_liberty_rise_ps {ps 2}
            setup_liberty_ps_fall setup_liberty_fall_ps {ps 2}
        }
        hold {
            hold_ps_rise          hold_rise_ps          {ps 2}
            hold_ps_fall          hold_fall_ps          {ps 2}
        }
        energy {
            energy_fj_a6p25       {energy_fJ 6.25}      {pct 1}
            energy_fj_a12p5       {energy_fJ 12.5}      {pct 1}
            energy_fj_a25         {energy_fJ 25}        {pct 1}
            energy_fj_a50         {energy_fJ 50}        {pct 1}
            energy_fj_a100        {energy_fJ 100}       {pct 1}
        }
        leakage {
            leakage_pw            leakage_pW            {pct 1}
        }
        toggle {
            toggle_ghz            toggle_GHz            {pct 2}
        }
        retention {}
        pulse_width {}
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

# a sizes record without its comment lines
proc ::agree::record {path} {
    set body {}
    foreach line [split [read_text $path "sizes record"] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        fail "agree: $path is no sizes record"
    }
    return $body
}

# the tag of the bench cell whose sizes record PATH is
proc ::agree::record_tag {path} {
    variable recorded
    set body [record $path]
    if {[catch {dict get $body cell} cell]} {
        fail "agree: $path names no cell"
    }
    foreach {tag name} $recorded {
        if {$name eq $cell} {
            return $tag
        }
    }
    fail "agree: $path is the record of $cell, which the latch benches do not hold"
}

# the figures block of a sizes record at one corner
proc ::agree::stored {path corner} {
    if {[catch {dict get [record $path] figures $corner} figures]} {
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

# the SENSE constraint table of the TYPE timing of CELL, as text
proc ::agree::constraint_table {path cell type what sense} {
    set text [read_text $path Liberty]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        fail "agree: $path has no cell $cell"
    }
    set group [string first "timing_type : $type;" $text $start]
    set next [string first "cell (" $text [expr {$start + 1}]]
    if {$group < 0 || ($next >= 0 && $group > $next)} {
        fail "agree: $path has no $type timing of $cell"
    }
    set begin [string first "${sense}_constraint" $text $group]
    set end [string first "\}" $text $begin]
    if {$begin < 0 || $end < 0 || ($next >= 0 && $end > $next)} {
        fail "agree: $path has no ${sense}_constraint in the $what of $cell"
    }
    return [string range $text $begin $end]
}

# the value at the middle of TABLE, of CELL in PATH, whose INDICES must
# each run over the three transitions that a deck drives, 0.12 ns in the
# middle, and whose values must be ROWS rows of three
proc ::agree::table_middle {table what cell path indices rows} {
    foreach index $indices {
        if {![regexp "$index \\(\"(\[^\"\]*)\"\\)" $table -> values]} {
            fail "agree: the $what table of $cell in $path has no $index"
        }
        set values [split [string map {" " ""} $values] ,]
        if {[llength $values] != 3 || [lindex $values 1] != 0.12} {
            fail "agree: the $what table of $cell in $path has $index [join $values {, }], not a middle of 0.12 ns"
        }
    }
    if {![regexp {values\s*\(([^)]*)\)} $table -> found]} {
        fail "agree: the $what table of $cell in $path has no values"
    }
    set found [regexp -all -inline {"[^"]*"} $found]
    if {[llength $found] != $rows} {
        fail "agree: the $what table of $cell in $path has [llength $found] rows, not $rows"
    }
    set row [split [string map {\" "" " " ""} [lindex $found [expr {$rows / 2}]]] ,]
    set value [lindex $row 1]
    if {[llength $row] != 3 || ![is_number $value]} {
        fail "agree: the $what table of $cell in $path has a garbled [expr {$rows > 1 ? "middle row" : "row"}]"
    }
    return [format %.6g [expr {$value * 1000.0}]]
}

# middle value of the hold table of CELL for D rising or falling
proc ::agree::liberty_hold {path cell sense} {
    set table [constraint_table $path $cell hold_rising hold $sense]
    return [table_middle $table hold $cell $path {index_1 index_2} 3]
}

# middle value of the min_pulse_width table of CELL, the high time for
# rise and the low time for fall
proc ::agree::liberty_pulse {path cell sense} {
    set table [constraint_table $path $cell min_pulse_width min_pulse_width $sense]
    return [table_middle $table min_pulse_width $cell $path {index_1} 1]
}

proc ::agree::line {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ::agree::run {argv} {
    variable cells
    variable root
    variable recorded
    variable agreements
    variable worse
    set bench [lindex $argv 0]
    if {![dict exists $agreements $bench]} {
        fail "agree: unknown bench '$bench' (known: [join [dict keys $agreements] {, }])"
    }

    # each -record stands in for the committed record of the cell it names
    set records [dict create]
    foreach {tag cell} $recorded {
        dict set records $tag [file join $root cells $cell $cell.sizes.tcl]
    }
    set liberty {}
    set options [lrange $argv 1 end]
    if {[llength $options] % 2} {
        fail "agree: option '[lindex $options end]' has no value"
    }
    foreach {key value} $options {
        switch -- $key {
            -record  { dict set records [record_tag $value] $value }
            -liberty { set liberty $value }
            default  { fail "agree: unknown option '$key'" }
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "agree: $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set short [dict get {tt typ ss slow ff fast} $::env(SIGNOFF_PROCESS)]
    set figures [figures [read_text [file join $::env(SIGNOFF_DIR) run.log] "run log"] $bench]

    # the hold of each sense is the worse of Q stored at the other value
    # and at the captured one
    if {$bench eq "hold"} {
        set points {}
        foreach cell $cells {
            lappend points hold_ps $cell
        }
        foreach {tag cell} $recorded {
            lappend points hold_liberty_point_ps $tag
        }
        foreach {name cell} $points {
            foreach sense {rise fall} {
                set other [bench_figure $figures ${name}_${sense}_other_$cell]
                set same [bench_figure $figures ${name}_${sense}_same_$cell]
                dict set figures ${name}_${sense}_$cell [expr {max($other, $same)}]
                line ${name}_${sense}_$cell [expr {max($other, $same)}]
            }
        }
    }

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

    # stored figures of each recorded cell; the toggle rate is stored at
    # the slow process only
    set agreed [dict get $agreements $bench]
    if {$bench eq "toggle" && $::env(SIGNOFF_PROCESS) ne "ss"} {
        set agreed {}
    }
    foreach {tag cell} [expr {[llength $agreed] ? $recorded : {}}] {
        set record [dict get $records $tag]
        set stored [stored $record $short]
        foreach {name key band} $agreed {
            set name ${name}_$tag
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
    }

    if {$liberty eq {}} {
        set liberty [file join $root lib irpulse_$corner.lib]
    }

    # Liberty hold at the middle of its table
    if {$bench eq "hold"} {
        foreach {tag cell} $recorded {
            foreach sense {rise fall} {
                set measured [bench_figure $figures hold_liberty_point_ps_${sense}_$tag]
                set table [liberty_hold $liberty $cell $sense]
                line hold_liberty_ps_${sense}_$tag $table
                line hold_liberty_ps_${sense}_${tag}_band [expr {($table - $measured) / [band {either 5 2} $measured]}]
                set same [bench_figure $figures hold_liberty_point_ps_${sense}_same_$tag]
                line hold_liberty_ps_${sense}_same_${tag}_band [expr {($table - $same) / [band {either 5 2} $same]}]
            }
        }
    }

    # Liberty least CK high and low times at the middle of their tables,
    # each at least the bench's with max_capacitance on Q
    if {$bench eq "pulse_width"} {
        foreach {tag cell} $recorded {
            foreach {kind sense} {high rise low fall} {
                set measured [bench_figure $figures pulse_${kind}_ps_$tag]
                set table [liberty_pulse $liberty $cell $sense]
                line pulse_${kind}_liberty_ps_$tag $table
                line pulse_${kind}_liberty_ps_${tag}_band [expr {($table - $measured) / [band {either 5 2} $measured]}]
            }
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
