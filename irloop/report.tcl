# report: widths beside the logical-effort start and every measured figure

namespace eval ::irloop::report {
    # label, unit, figure key; a key of the form KEY@ACTIVITY reads one
    # entry of the energy list
    variable rows {
        "load on Q"                                      fF  load_fF
        "minimum D-Q, the worse"                         ps  dq_min_ps
        "minimum D-Q, D rising"                          ps  dq_min_rise_ps
        "minimum D-Q, D falling"                         ps  dq_min_fall_ps
        "CK-D at the minimum, D rising"                  ps  ckd_at_min_rise_ps
        "CK-D at the minimum, D falling"                 ps  ckd_at_min_fall_ps
        "CK-Q with D settled 1 ns early, the worse"      ps  ckq_ps
        "CK-Q, Q rising"                                 ps  ckq_rise_ps
        "CK-Q, Q falling"                                ps  ckq_fall_ps
        "setup, datasheet (D-Q within 10 %), the worse"  ps  setup_ps
        "setup, datasheet, D rising"                     ps  setup_rise_ps
        "setup, datasheet, D falling"                    ps  setup_fall_ps
        "load on Q for the Liberty setup"                fF  liberty_load_fF
        "setup, Liberty (CK-Q within 5 %), the worse"    ps  setup_liberty_ps
        "setup, Liberty, D rising"                       ps  setup_liberty_rise_ps
        "setup, Liberty, D falling"                      ps  setup_liberty_fall_ps
        "load on Q for the hold"                         fF  hold_load_fF
        "hold (Q moves under 10 %), the worse"           ps  hold_ps
        "hold, D rising after the edge"                  ps  hold_rise_ps
        "hold, D falling after the edge"                 ps  hold_fall_ps
        "pulse width, capturing a 1"                     ps  pulse_rise_ps
        "pulse width, capturing a 0"                     ps  pulse_fall_ps
        "energy per cycle, 6.25 % activity"              fJ  energy_fJ@6.25
        "energy per cycle, 12.5 % activity"              fJ  energy_fJ@12.5
        "energy per cycle, 25 % activity"                fJ  energy_fJ@25
        "energy per cycle, 50 % activity"                fJ  energy_fJ@50
        "energy per cycle, 100 % activity"               fJ  energy_fJ@100
        "leakage, mean of eight states"                  pW  leakage_pW
        "highest toggle rate"                            GHz toggle_GHz
        "area"                                           um2 area_um2
    }

    # measured at the slow corner only
    variable slow_only {toggle_GHz}
}

proc ::irloop::report::value {figures key corner} {
    variable slow_only
    set part {}
    regexp {^([^@]+)@(.+)$} $key -> key part
    if {![dict exists $figures $key]} {
        if {$key in $slow_only && [dict get [::corners::get $corner] process] ne "ss"} {
            return "-"
        }
        ::irloop::fail "report: no $key at $corner"
    }
    set value [dict get $figures $key]
    if {$part ne {}} {
        if {![dict exists $value $part]} {
            ::irloop::fail "report: no $key at $part % at $corner"
        }
        set value [dict get $value $part]
    }
    if {![string is double -strict $value]} {
        ::irloop::fail "report: $key at $corner is '$value', not a number"
    }
    return $value
}

# {header rows}: one column of values per corner, and the start's beside
# it where the cell has moved from its start
proc ::irloop::report::table {figures start corners} {
    variable rows
    set header [list figure unit]
    foreach corner $corners {
        if {$start ne {}} {
            lappend header "$corner start"
        }
        lappend header $corner
    }
    set lines {}
    foreach {label unit key} $rows {
        set line [list $label $unit]
        foreach corner $corners {
            if {![dict exists $figures $corner]} {
                ::irloop::fail "report: no figures at $corner"
            }
            if {$start ne {}} {
                if {![dict exists $start $corner]} {
                    ::irloop::fail "report: no start figures at $corner"
                }
                lappend line [value [dict get $start $corner] $key $corner]
            }
            lappend line [value [dict get $figures $corner] $key $corner]
        }
        lappend lines $line
    }
    return [list $header $lines]
}

proc ::irloop::report::widths {cell record} {
    set chosen [dict get $record devices]
    set start {}
    if {[dict exists $record start corner]} {
        set start [lindex [::irloop::effort::widths $cell [dict get $record start load] \
            [dict get $record start corner]] 0]
    }
    set lines {}
    dict for {device size} $chosen {
        set line [list $device [size_text $size]]
        lappend line [expr {$start eq {} ? "-" : [size_text [dict get $start $device]]}]
        lappend lines $line
    }
    return $lines
}

proc ::irloop::report::size_text {size} {
    set text "[dict get $size w] x [dict get $size nf]"
    if {[dict exists $size l]} {
        append text ", l [dict get $size l]"
    }
    return $text
}

proc ::irloop::report::columns {rows} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach cell $row {
            set width [string length $cell]
            if {[llength $widths] <= $i} {
                lappend widths $width
            } elseif {$width > [lindex $widths $i]} {
                lset widths $i $width
            }
            incr i
        }
    }
    set text ""
    foreach row $rows {
        set words {}
        foreach cell $row width $widths {
            lappend words [format %-${width}s $cell]
        }
        append text "  [string trimright [join $words {  }]]\n"
    }
    return $text
}

# the figures of the record, or of a fresh measurement; returns
# {figures start corners source}
proc ::irloop::report::gather {cell record options} {
    set corners {}
    set measure {}
    foreach {option value} $options {
        switch -- $option {
            -corners { set corners $value }
            -netlist - -load { lappend measure $option $value }
            default  { ::irloop::fail "report: unknown option $option" }
        }
    }
    foreach corner $corners {
        if {[catch {::corners::get $corner}]} {
            ::irloop::fail "report: unknown corner '$corner'"
        }
    }
    set shorts [lmap corner $corners {::corners::short $corner}]
    set start {}
    if {[llength $measure]} {
        if {![llength $shorts]} {
            set shorts {typ slow}
        }
        set figures [::irloop::measure $cell {*}$measure -corners $shorts \
            -dir [file join $::irloop::home build irloop $cell report]]
        dict for {corner values} $figures {
            if {[dict exists $values rejected]} {
                ::irloop::fail "report: [dict get $values rejected]"
            }
            dict set figures $corner [dict remove $values seconds]
        }
        set source "measured now by irloop::report $cell $options"
    } else {
        if {![dict exists $record figures]} {
            ::irloop::fail "report: the sizes record of $cell holds no figures (irloop::emit $cell measures them)"
        }
        set figures [dict get $record figures]
        if {![llength $shorts]} {
            set shorts [dict keys $figures]
        }
        set source "stored by [dict get $record measured run] on [dict get $record measured netlist]"
        if {[dict exists $record start_figures]} {
            set start [dict get $record start_figures]
        }
    }
    return [list $figures $start $shorts $source]
}

proc ::irloop::report::text {cell args} {
    if {[llength $args] % 2} {
        ::irloop::fail "report: option [lindex $args end] has no value"
    }
    set record [::irloop::record::read $cell]
    lassign [gather $cell $record $args] figures start corners source

    # start figures get their own columns only where they differ
    set apart {}
    if {$start ne {}} {
        foreach corner $corners {
            if {[dict exists $start $corner] && [dict exists $figures $corner]
                    && [dict get $start $corner] ne [dict get $figures $corner]} {
                set apart $start
            }
        }
    }
    lassign [table $figures $apart $corners] header lines
    set text "$cell ([dict get $record topology]), figures $source\n"
    if {[dict exists $record start load]} {
        append text "load [dict get $record start load] minimum inverters;"
        if {$start ne {} && $apart eq {}} {
            append text " the cell stands at its logical-effort start\n"
        } else {
            append text " start figures beside the sized ones where known\n"
        }
    }
    append text "\nwidths (um x fingers)\n"
    append text [columns [concat [list {device drawn "logical-effort start"}] [widths $cell $record]]]
    append text "\nfigures\n"
    append text [columns [concat [list $header] $lines]]
    if {$start ne {}} {
        append text [gains $record $figures $start $corners]
    }
    return $text
}

# the loop's metric of the start and of the sized cell at every corner
proc ::irloop::report::gains {record figures start corners} {
    set metric ED3
    if {[dict exists $record run command]} {
        regexp -- {-metric (ED[23]?)} [dict get $record run command] -> metric
    }
    set power [dict get $::irloop::run::powers $metric]
    set text "\n$metric, energy at 25 % times the least D-Q to the power $power (fJ ps^$power)\n"
    set rows [list [list corner start sized gain]]
    foreach corner $corners {
        if {![dict exists $start $corner] || ![dict exists $figures $corner]} {
            continue
        }
        set before [::irloop::optimise::metric [dict get $start $corner] $power]
        set after [::irloop::optimise::metric [dict get $figures $corner] $power]
        lappend rows [list $corner [format %.4g $before] [format %.4g $after] \
            [format "%.1f %%" [expr {100.0 * (1.0 - $after / $before)}]]]
    }
    return "$text[columns $rows]"
}

proc ::irloop::report {cell args} {
    set text [report::text $cell {*}$args]
    set file [file join $::irloop::home build irloop $cell report.txt]
    write_file $file $text
    puts -nonewline $text
    puts "irloop: wrote $file"
    return $file
}
