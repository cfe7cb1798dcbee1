# writes doc/datasheet.rst from a finished signoff run and the LEF views
# usage: tclsh doc/datasheet.tcl ?RUN_FOLDER?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root irloop]
package require irloop
source [file join $root char liberty.tcl]

proc stop {message} {
    puts stderr $message
    exit 1
}

set run [lindex $argv 0]
if {$run eq ""} {
    set run [file join $root build signoff irpulse]
}
set csv [file join $run spec values.csv]
if {![file readable $csv]} {
    stop "datasheet: no $csv; run signoff run signoff/irpulse.toml first"
}

# {row corner} -> value
set values [dict create]
set handle [open $csv r]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    stop "datasheet: $csv starts with '$header'"
}
while {[gets $handle line] >= 0} {
    lassign [split $line ,] row where value unit netlist
    if {![string is double -strict $value]} {
        stop "datasheet: $csv has '$value' for $row at $where"
    }
    dict set values $row $where $value
}
close $handle
set stamp [clock format [file mtime $csv] -format %Y-%m-%d -gmt 1]
set version unknown
set report [file join $run report.json]
if {[file readable $report]} {
    set handle [open $report r]
    regexp {"version":\s*"([^"]+)"} [read $handle] -> version
    close $handle
}

set corners {typ_1p20V_25C slow_1p08V_125C}
proc figure {row corner} {
    if {![dict exists $::values $row $corner]} {
        stop "datasheet: the run has no $row at $corner"
    }
    return [format %.4g [dict get $::values $row $corner]]
}

set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set ours [::liberty::area [file join $root lef irpulse.lef] INV_X2]
set kit [::liberty::area $kitlef sg13g2_inv_2]
set tap [::liberty::area [file join $root lef irpulse.lef] TAP]
set signoff_run "``signoff run signoff/irpulse.toml`` (signoff $version, $stamp)"
set source "$signoff_run, bench ``inv_pair``"

namespace eval ::sheet {}

proc ::sheet::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Liberty as nested groups: {name args attributes children}, comments and
# line continuations dropped
proc ::sheet::groups {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set stack [list [list root {} {} {}]]
    set word {}
    set length [string length $text]
    set position 0
    while {$position < $length} {
        if {![regexp -start $position -indices {[{};]} $text match]} {
            if {[string trim [string range $text $position end]] ne ""} {
                return -code error "datasheet: Liberty ends inside a statement"
            }
            break
        }
        set at [lindex $match 0]
        set piece [string trim [string range $text $position [expr {$at - 1}]]]
        set mark [string index $text $at]
        set position [expr {$at + 1}]
        switch -- $mark {
            "\{" {
                if {![regexp {^(\w+)\s*\((.*)\)$} $piece -> name arguments]} {
                    return -code error "datasheet: Liberty group '$piece' is not read"
                }
                lappend stack [list $name [string trim $arguments " \""] {} {}]
            }
            "\}" {
                if {[llength $stack] < 2 || $piece ne ""} {
                    return -code error "datasheet: Liberty has an unmatched '\}'"
                }
                set group [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                set parent [lindex $stack end]
                lset parent 3 [concat [lindex $parent 3] [list $group]]
                lset stack end $parent
            }
            ";" {
                if {$piece eq ""} {
                    continue
                }
                set top [lindex $stack end]
                if {[regexp {^(\w+)\s*:\s*(.*)$} $piece -> key value]} {
                    lset top 2 [concat [lindex $top 2] [list $key [string trim $value " \""]]]
                } elseif {[regexp {^(\w+)\s*\((.*)\)$} $piece -> key value]} {
                    lset top 2 [concat [lindex $top 2] [list $key $value]]
                } else {
                    return -code error "datasheet: Liberty statement '$piece' is not read"
                }
                lset stack end $top
            }
        }
    }
    if {[llength $stack] != 1} {
        return -code error "datasheet: Liberty ends inside a group"
    }
    return [lindex $stack 0 3]
}

proc ::sheet::children {group name {argument *}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $name && [string match $argument [lindex $child 1]]} {
            lappend found $child
        }
    }
    return $found
}

proc ::sheet::attribute {group key} {
    foreach {name value} [lindex $group 2] {
        if {$name eq $key} {
            return $value
        }
    }
    return -code error "datasheet: [lindex $group 0] ([lindex $group 1]) has no $key"
}

proc ::sheet::numbers {text} {
    set values {}
    foreach value [split [string map {\" " " , " "} $text] " "] {
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            return -code error "datasheet: '$value' in a Liberty table is no number"
        }
        lappend values $value
    }
    return $values
}

# a Liberty cell as parsed groups, and values at a table's middle point
proc liberty_cell {corner cell} {
    set file [file join $::root lib irpulse_$corner.lib]
    if {![file readable $file]} {
        stop "datasheet: no $file"
    }
    set handle [open $file r]
    set groups [::sheet::groups [read $handle]]
    close $handle
    set library [lindex [::sheet::children [list root {} {} $groups] library] 0]
    set found [lindex [::sheet::children $library cell $cell] 0]
    if {$found eq ""} {
        stop "datasheet: $file has no $cell"
    }
    return $found
}

proc middle {table} {
    set rows [llength [::sheet::numbers [::sheet::attribute $table index_1]]]
    set values [::sheet::numbers [::sheet::attribute $table values]]
    if {[catch {::sheet::attribute $table index_2} columns]} {
        return [lindex $values [expr {$rows / 2}]]
    }
    set columns [llength [::sheet::numbers $columns]]
    return [lindex $values [expr {($rows / 2) * $columns + $columns / 2}]]
}

proc timing {pin type} {
    foreach group [::sheet::children $pin timing] {
        if {[::sheet::attribute $group timing_type] eq $type} {
            return $group
        }
    }
    stop "datasheet: pin [lindex $pin 1] has no $type"
}

proc ps {ns} {
    return [format %.1f [expr {$ns * 1000}]]
}

# the characterisation that the committed Liberty comes from
proc char_run {} {
    set files [lmap corner $::corners {file join lib irpulse_$corner.lib}]
    set stamp [clock format [file mtime [file join $::root [lindex $files 0]]] -format %Y-%m-%d -gmt 1]
    return "``make char`` ($stamp), ``char/char.tcl`` on the netlists of ``signoff extract``, read from [join [lmap file $files {string cat ``$file``}] { and }]"
}

# the text that opens each latch's section, by topology
proc latch_design {cell record chosen} {
    switch -- [dict get $record topology] {
        tgpl {
            set length [dict get $chosen M13 l]
            set text "The transmission-gate pulsed latch of the paper's Fig. 2, capturing D at the rising CK.\n"
            append text "Its own pulse generator (three delay inverters with $length um channels and a NAND) opens\n"
            append text "the transmission gate M3 and M4 after each rising edge, and the gated keeper M7 to M12\n"
            append text "holds the storage node X while the pulse is closed. "
        }
        cp3l {
            set length [dict get $chosen M28 l]
            set text "The conditional push-pull pulsed latch of the paper's Fig. 5, capturing D at the rising\n"
            append text "CK. Its phase generator (four inverters with $length um channels, M27 to M34) is mirrored\n"
            append text "from the paper's so that the pseudo-NAND M15 to M19 pulls CPFN low while CK and CK3N\n"
            append text "are both high, and the pseudo-NOR M20 to M24 drives CPR high while CK1N and CK4 are both\n"
            append text "low, each only when QD, the copy of Q delayed through M13, M14, M25 and M26, allows\n"
            append text "Q to change that way. The half latch M1 to M3 (M4 to M6) then raises R (lowers S) if D\n"
            append text "is 0 (1), the push-pull stage M7 and M8 drives Q only while a pulse is open, and the\n"
            append text "keeper M9 to M12, gated off by R and S while they drive, holds Q afterwards. "
        }
        default {
            stop "datasheet: no description of topology [dict get $record topology]"
        }
    }
    return $text
}

proc latch_section {cell} {
    set record [::irloop::record::read $cell]
    set chosen [dict get $record devices]
    if {[catch {::irloop::effort::widths $cell [dict get $record start load] \
            [dict get $record start corner]} result]} {
        stop "datasheet: $result"
    }
    set start [lindex $result 0]
    set run [char_run]

    set text "$cell\n[string repeat - [string length $cell]]\n\n"
    append text [latch_design $cell $record $chosen]
    set from "start of ``irloop::effort`` for [dict get $record start load] minimum inverters\n([dict get $record start cinv_fF] fF each at [dict get $record start corner])"
    if {[dict exists $record run command]} {
        set loop [dict get $record run]
        append text "Its widths are the result of the release\nrecipe, ``[dict get $loop command]``, from the logical-effort\n$from.\n"
        set count "[dict get $loop candidates] candidates"
        if {[dict exists $loop measured]} {
            append count " ([dict get $loop measured] widths measured, the rest taken from the run's own figures)"
        }
        if {[dict exists $loop phases]} {
            append text "The run measured the logical-effort family first and then searched by pattern. "
        }
        append text "It stopped on its\n[dict get $loop stop] rule after [dict get $loop iterations] iterations and $count,\n"
        append text "in [dict get $loop seconds] s on [dict get $loop jobs] cores.\n\n"
    } else {
        append text "Its widths are the logical-effort\n$from.\n\n"
    }

    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - device\n     - net (drain, gate, source)\n     - start (um x fingers)\n     - drawn (um x fingers)\n"
    set space [::irloop::topology::for_cell $cell]
    foreach {name kind drain gate source bulk} [set ${space}::table] {
        set show {}
        foreach sizes [list $start $chosen] {
            set size [dict get $sizes $name]
            set word "[dict get $size w] x [dict get $size nf]"
            if {[dict exists $size l]} {
                append word ", l [dict get $size l]"
            }
            lappend show $word
        }
        append text "   * - $name ($kind)\n     - $drain, $gate, $source\n     - [lindex $show 0]\n     - [lindex $show 1]\n"
    }

    append text "\nThe figures below come from $run. Table values are taken at the middle\n"
    append text "point of each table (0.12 ns on both slews, 8 fF on Q).\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - figure\n"
    foreach corner $::corners {
        append text "     - $corner\n"
    }
    set rows {}
    foreach corner $::corners {
        set group [liberty_cell $corner $cell]
        set d [lindex [::sheet::children $group pin D] 0]
        set ck [lindex [::sheet::children $group pin CK] 0]
        set q [lindex [::sheet::children $group pin Q] 0]
        set arc [timing $q rising_edge]
        set setup [timing $d setup_rising]
        set hold [timing $d hold_rising]
        set pulse [timing $ck min_pulse_width]
        foreach {label value} [list \
            "CK to Q, Q rising (ps)" [ps [middle [lindex [::sheet::children $arc cell_rise] 0]]] \
            "CK to Q, Q falling (ps)" [ps [middle [lindex [::sheet::children $arc cell_fall] 0]]] \
            "setup, D rising (ps)" [ps [middle [lindex [::sheet::children $setup rise_constraint] 0]]] \
            "setup, D falling (ps)" [ps [middle [lindex [::sheet::children $setup fall_constraint] 0]]] \
            "hold, D rising (ps)" [ps [middle [lindex [::sheet::children $hold rise_constraint] 0]]] \
            "hold, D falling (ps)" [ps [middle [lindex [::sheet::children $hold fall_constraint] 0]]] \
            "least CK high pulse (ps)" [ps [middle [lindex [::sheet::children $pulse rise_constraint] 0]]] \
            "least CK low pulse (ps)" [ps [middle [lindex [::sheet::children $pulse fall_constraint] 0]]] \
            "max_capacitance on Q (fF)" [format %.1f [expr {[::sheet::attribute $q max_capacitance] * 1000}]] \
            "D capacitance (fF)" [format %.3f [expr {[::sheet::attribute $d capacitance] * 1000}]] \
            "CK capacitance (fF)" [format %.3f [expr {[::sheet::attribute $ck capacitance] * 1000}]] \
            "leakage, mean of eight states (pW)" [format %.1f [::sheet::attribute $group cell_leakage_power]] \
            "area (um2)" [::sheet::attribute $group area]] {
            dict lappend rows $label $value
        }
    }
    dict for {label values} $rows {
        append text "   * - $label\n"
        foreach value $values {
            append text "     - $value\n"
        }
    }
    append text "\nThe setup is the Liberty's: the least time from D to the rising CK at which CK to Q\n"
    append text "stays within 5 % of its value with D settled 1 ns early, with ``max_capacitance`` on Q.\n"
    append text "It is negative because D may arrive while the pulse is open. The hold is taken with\n"
    append text "the lightest load of the delay tables on Q, the worse of a stored value equal to and\n"
    append text "opposite to the captured one. The least CK high and low pulses are the shortest at\n"
    append text "which a capture still writes Q, with any load up to max_capacitance on it.\n\n"
    append text [latch_measured $cell $record]
    return $text
}

# the table of irloop::report, from the figures stored in the sizes record
proc latch_measured {cell record} {
    if {![dict exists $record figures]} {
        stop "datasheet: the sizes record of $cell holds no measured figures"
    }
    set corners [dict keys [dict get $record figures]]
    set start {}
    if {[dict exists $record start_figures] && [dict get $record start_figures] ne [dict get $record figures]} {
        set start [dict get $record start_figures]
    }
    if {[catch {::irloop::report::table [dict get $record figures] $start $corners} result]} {
        stop "datasheet: $result"
    }
    lassign $result header rows
    set measured [dict get $record measured]
    set load [dict get $record start load]
    set text "The loop's own figures of $cell follow, as ``irloop::report $cell`` prints them.\n"
    append text "They were measured by [dict get $measured run] on ``[dict get $measured netlist]``\n"
    append text "and stored in the sizes record. D and CK are driven through inverters of four times\n"
    append text "the minimum inverter on their own supply, and Q carries $load minimum inverters.\n"
    append text "Delays run between 50 % crossings at the pins. The datasheet setup is the least CK-D\n"
    append text "at which D-Q stays within 10 % of its minimum, and the setup and hold rows follow the\n"
    append text "Liberty's rules at its loads. Energy is per cycle of a 2 ns clock over 32 cycles, with\n"
    append text "the drivers' own energy and the leakage taken off, and activity is the share of\n"
    append text "cycles in which D changes. The toggle rate is measured at the slow corner only.\n"
    set costs {}
    dict for {corner times} [dict get $measured seconds] {
        lappend costs "[dict get $times full] s for the full set and [dict get $times candidate] s for a\
            loop candidate's set at $corner"
    }
    append text "On one core each, the same run took [join $costs {, and }].\n"
    if {$start ne {}} {
        append text "The columns marked start hold the same figures of the logical-effort start.\n"
    }
    append text "\n"
    append text [list_table [concat [list $header] $rows]]
    if {$start ne {}} {
        set lines [split [string trim [::irloop::report::gains $record [dict get $record figures] $start $corners]] \n]
        append text "\n[lindex $lines 0]:\n\n"
        append text [list_table [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+(?: %)?} $line}]]
    }
    return "$text\n"
}

# name = number lines of a bench's run and post logs in the signoff run
proc bench_log {bench corner} {
    set folder [file join $::run spec $bench $corner]
    set found [dict create]
    foreach name {run.log post.log} {
        set file [file join $folder $name]
        if {![file readable $file]} {
            stop "datasheet: the run has no $file"
        }
        foreach line [split [::sheet::read_text $file] \n] {
            if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> key value]} {
                dict set found $key $value
            } elseif {[regexp {^CURVE\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> cell sense ckd dq]} {
                dict lappend found curve_${sense}_$cell [list $ckd $dq]
            }
        }
    }
    return $found
}

proc bench_value {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        stop "datasheet: the bench logs hold no $name"
    }
    return [dict get $figures $name]
}

# the project's latches beside the kit's latch and flip-flop on the
# independent benches
# the capacitance of PIN of CELL in a Liberty file in pF units, in fF
proc pin_capacitance {file cell pin} {
    if {![file readable $file]} {
        stop "datasheet: no $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        stop "datasheet: $file gives no capacitance in pF"
    }
    if {![regexp -indices "\n\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text found]} {
        stop "datasheet: $file has no $cell"
    }
    set body [string range $text [lindex $found 1] end]
    if {[regexp -indices "\n  cell\\s*\\(" $body next]} {
        set body [string range $body 0 [lindex $next 0]]
    }
    if {![regexp -indices "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)" $body found]} {
        stop "datasheet: $cell in $file has no pin $pin"
    }
    set body [string range $body [lindex $found 1] end]
    if {[regexp -indices {pin\s*\(} $body next]} {
        set body [string range $body 0 [lindex $next 0]]
    }
    if {![regexp {\n\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;} $body -> value] || ![string is double -strict $value]} {
        stop "datasheet: pin $pin of $cell in $file has no capacitance"
    }
    return [expr {$value * 1000}]
}

proc comparison_section {} {
    set cells {TGPL_X1 tgpl CP3L_X1 cp3l sg13g2_dlhq_1 dlhq sg13g2_dfrbp_1 dfrbp}
    set latches {TGPL_X1 tgpl CP3L_X1 cp3l}
    set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set lef [file join $::root lef irpulse.lef]
    set areas [list [::liberty::area $lef TGPL_X1] [::liberty::area $lef CP3L_X1] \
        [::liberty::area $kitlef sg13g2_dlhq_1] [::liberty::area $kitlef sg13g2_dfrbp_1]]

    set text "TGPL_X1 and CP3L_X1 beside sg13g2_dlhq_1 and sg13g2_dfrbp_1\n"
    append text "-----------------------------------------------------------\n\n"
    append text "The benches ``setup_sweep``, ``hold``, ``energy``, ``leakage`` and ``toggle`` run the four\n"
    append text "cells side by side, each on its own supply and its own drivers (inverters of four\n"
    append text "times the minimum on D and on CK, GATE or CLK), with 16 minimum inverters on Q (the\n"
    append text "load is taken from the minimum inverter's input charge at each corner). The kit's\n"
    append text "latch is clocked by a GATE pulse as wide as the internal pulse of TGPL_X1 at that\n"
    append text "corner, so all four capture at a rising edge. RESET_B of the flip-flop is held high.\n"
    append text "The Liberty setup is taken with 60 fF on Q and the hold with 0.5 fF, for all four.\n"
    append text "Every figure comes from $::signoff_run, benches as named, the D pin capacitance from each\n"
    append text "cell's Liberty at the corner and the areas from the LEF sizes.\n"
    append text "CP3L_X1 stands at its logical-effort start and TGPL_X1 at the result of its release run.\n\n"
    foreach corner $::corners {
        set figures [dict create]
        foreach bench {setup_sweep hold energy leakage toggle} {
            set figures [dict merge $figures [bench_log $bench $corner]]
        }
        set pulse [format %.1f [bench_value $figures pulse_ps_tgpl]]
        append text "At $corner (GATE pulse $pulse ps):\n\n"
        set rows [list [list figure {*}[dict keys [dict create {*}$cells]]]]
        foreach {label name format} {
            "least D-Q (ps)" dq_min_ps %.1f
            "CK-Q, D settled (ps)" ckq_ps %.1f
            "datasheet setup (ps)" setup_ps %.1f
            "Liberty setup (ps)" setup_liberty_ps %.1f
            "hold (ps)" hold_ps %.1f
            "energy at 6.25 % (fJ)" energy_fj_a6p25 %.2f
            "energy at 12.5 % (fJ)" energy_fj_a12p5 %.2f
            "energy at 25 % (fJ)" energy_fj_a25 %.2f
            "energy at 50 % (fJ)" energy_fj_a50 %.2f
            "energy at 100 % (fJ)" energy_fj_a100 %.2f
            "leakage (pW)" leakage_pw %.1f
            "toggle rate (GHz)" toggle_ghz %.3f
        } {
            set row [list $label]
            foreach {cell tag} $cells {
                lappend row [format $format [bench_value $figures ${name}_$tag]]
            }
            lappend rows $row
        }
        set row [list "D pin capacitance (fF)"]
        foreach {cell tag} $cells {
            set file [file join $::root lib irpulse_$corner.lib]
            if {[string match sg13g2_* $cell]} {
                set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
            }
            lappend row [format %.2f [pin_capacitance $file $cell D]]
        }
        lappend rows $row
        lappend rows [list "area (um2)" {*}$areas]
        append text [list_table $rows]
        foreach {cell tag} $latches {
            set ratios {}
            foreach {name what} {dq_min_ps "least D-Q" energy_fj_a25 "energy at 25 %" leakage_pw leakage} {
                lappend ratios [format "%s %.2f and %.2f" $what \
                    [expr {[bench_value $figures ${name}_$tag] / [bench_value $figures ${name}_dfrbp]}] \
                    [expr {[bench_value $figures ${name}_$tag] / [bench_value $figures ${name}_dlhq]}]]
            }
            append text "\nAgainst sg13g2_dfrbp_1 and sg13g2_dlhq_1, $cell has the ratios [join $ratios {, }] at $corner.\n"
        }
        append text "\n"
    }
    append text "The toggle rate of sg13g2_dlhq_1 is set by its GATE pulse, which must fit within each period\n"
    append text "with its ramps, not by the latch itself.\n\n"
    append text "Delays run between 50 % crossings at the pins, and each time figure is the worse of a\n"
    append text "rising and a falling D. Negative setups mean that D may arrive after the edge while\n"
    append text "the pulse is open. The plot shows each cell's D-Q against the time from D to the\n"
    append text "capturing edge (CK-D) at both corners, from the points of ``setup_sweep`` (solid for a\n"
    append text "rising D, dashed for a falling one).\n\n"
    set plot [setup_plot]
    append text ".. image:: [file tail $plot]\n\n"

    append text "The same benches hold the figures that the sizing loop stored for TGPL_X1 and CP3L_X1 in\n"
    append text "their sizes records. Both sides measure the netlist of ``signoff extract``, so the ``signoff``\n"
    append text "rows allow only for time step and search resolution: 1 % or 1 ps on D-Q and CK-Q, 2 ps on\n"
    append text "the setups and the hold, 1 % on energy and leakage and 2 % on the toggle rate.\n\n"
    set rows [list [list figure cell corner bench stored difference]]
    foreach corner $::corners {
        set figures [dict create]
        foreach bench {setup_sweep hold energy leakage toggle} {
            set figures [dict merge $figures [bench_log $bench $corner]]
        }
        foreach {cell tag} $latches {
            foreach {label name} {
                "least D-Q, D rising (ps)" dq_min_ps_rise
                "least D-Q, D falling (ps)" dq_min_ps_fall
                "CK-Q, D rising (ps)" ckq_ps_rise
                "CK-Q, D falling (ps)" ckq_ps_fall
                "datasheet setup, D rising (ps)" setup_ps_rise
                "datasheet setup, D falling (ps)" setup_ps_fall
                "Liberty setup, D rising (ps)" setup_liberty_ps_rise
                "Liberty setup, D falling (ps)" setup_liberty_ps_fall
                "hold, D rising (ps)" hold_ps_rise
                "hold, D falling (ps)" hold_ps_fall
                "energy at 6.25 % (fJ)" energy_fj_a6p25
                "energy at 12.5 % (fJ)" energy_fj_a12p5
                "energy at 25 % (fJ)" energy_fj_a25
                "energy at 50 % (fJ)" energy_fj_a50
                "energy at 100 % (fJ)" energy_fj_a100
                "leakage (pW)" leakage_pw
                "toggle rate (GHz)" toggle_ghz
            } {
                set name ${name}_$tag
                if {![dict exists $figures ${name}_stored]} {
                    continue
                }
                set bench [bench_value $figures $name]
                set stored [bench_value $figures ${name}_stored]
                if {[dict exists $figures ${name}_diff_pct]} {
                    set difference "[format %+.2f [bench_value $figures ${name}_diff_pct]] %"
                } else {
                    set difference [format %+.2f [bench_value $figures ${name}_diff]]
                }
                lappend rows [list $label $cell $corner [format %.6g $bench] [format %.6g $stored] $difference]
            }
            foreach sense {rise fall} {
                set bench [bench_value $figures hold_liberty_point_ps_${sense}_$tag]
                set table [bench_value $figures hold_liberty_ps_${sense}_$tag]
                set word [expr {$sense eq "rise" ? "rising" : "falling"}]
                lappend rows [list "Liberty hold, D $word, 0.12 ns slews (ps)" $cell $corner [format %.6g $bench] \
                    [format %.6g $table] [format %+.2f [expr {$table - $bench}]]]
            }
        }
    }
    append text [list_table $rows]
    append text "\nThe stored column of the Liberty hold rows is the middle of the hold table of the\n"
    append text "committed Liberty, and its difference is the table less the bench, with a band of 5 %\n"
    append text "or 2 ps. The toggle rate is stored at the slow corner only.\n\n"
    return $text
}

# the setup characteristic of the four cells at every corner, as SVG
proc setup_plot {} {
    set file [file join $::root doc setup_characteristic.svg]
    set colours {tgpl #1f5fa8 cp3l #7b3294 dlhq #b8501a dfrbp #2e8540}
    set names {tgpl TGPL_X1 cp3l CP3L_X1 dlhq sg13g2_dlhq_1 dfrbp sg13g2_dfrbp_1}
    set width 360
    set height 260
    set margin 50
    set svg "<!-- generated by doc/datasheet.tcl from $::signoff_run, bench setup_sweep; do not edit -->\n"
    append svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"[expr {[llength $::corners] * ($width + $margin) + $margin}]\"\
        height=\"[expr {$height + 2 * $margin + 30}]\" font-family=\"sans-serif\" font-size=\"11\">\n"
    set left $margin
    foreach corner $::corners {
        set figures [bench_log setup_sweep $corner]
        set curves {}
        set xs {}
        set ys {}
        foreach tag [dict keys $colours] {
            foreach sense {rise fall} {
                if {![dict exists $figures curve_${sense}_$tag]} {
                    stop "datasheet: setup_sweep at $corner printed no curve of $tag for a [expr {$sense eq "rise" ? "rising" : "falling"}] D"
                }
                set points [lsort -real -index 0 [dict get $figures curve_${sense}_$tag]]
                dict set curves $tag $sense $points
                foreach point $points {
                    lappend xs [lindex $point 0]
                    lappend ys [lindex $point 1]
                }
            }
        }
        set x0 [expr {floor([tcl::mathfunc::min {*}$xs] / 100.0) * 100}]
        set x1 [expr {ceil([tcl::mathfunc::max {*}$xs] / 100.0) * 100}]
        set y0 0.0
        set y1 [expr {ceil([tcl::mathfunc::max {*}$ys] / 100.0) * 100}]
        set top $margin
        append svg "<text x=\"[expr {$left + $width / 2}]\" y=\"[expr {$top - 12}]\" text-anchor=\"middle\">$corner</text>\n"
        append svg "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"#000\"/>\n"
        for {set tick $x0} {$tick <= $x1} {set tick [expr {$tick + 100}]} {
            set x [expr {$left + ($tick - $x0) / ($x1 - $x0) * $width}]
            append svg "<line x1=\"[format %.1f $x]\" y1=\"[expr {$top + $height}]\" x2=\"[format %.1f $x]\" y2=\"[expr {$top + $height + 4}]\" stroke=\"#000\"/>\n"
            append svg "<text x=\"[format %.1f $x]\" y=\"[expr {$top + $height + 16}]\" text-anchor=\"middle\">[format %.0f $tick]</text>\n"
        }
        for {set tick $y0} {$tick <= $y1} {set tick [expr {$tick + 100}]} {
            set y [expr {$top + $height - ($tick - $y0) / ($y1 - $y0) * $height}]
            append svg "<line x1=\"[expr {$left - 4}]\" y1=\"[format %.1f $y]\" x2=\"$left\" y2=\"[format %.1f $y]\" stroke=\"#000\"/>\n"
            append svg "<text x=\"[expr {$left - 6}]\" y=\"[format %.1f [expr {$y + 4}]]\" text-anchor=\"end\">[format %.0f $tick]</text>\n"
        }
        append svg "<text x=\"[expr {$left + $width / 2}]\" y=\"[expr {$top + $height + 32}]\" text-anchor=\"middle\">CK-D (ps)</text>\n"
        append svg "<text x=\"[expr {$left - 38}]\" y=\"[expr {$top + $height / 2}]\" text-anchor=\"middle\"\
            transform=\"rotate(-90 [expr {$left - 38}] [expr {$top + $height / 2}])\">D-Q (ps)</text>\n"
        dict for {tag senses} $curves {
            dict for {sense points} $senses {
                set path {}
                foreach point $points {
                    lassign $point ckd dq
                    set x [expr {$left + ($ckd - $x0) / ($x1 - $x0) * $width}]
                    set y [expr {$top + $height - ($dq - $y0) / ($y1 - $y0) * $height}]
                    lappend path [format %.1f,%.1f $x $y]
                }
                set dash [expr {$sense eq "fall" ? " stroke-dasharray=\"5,3\"" : ""}]
                append svg "<polyline points=\"[join $path { }]\" fill=\"none\" stroke=\"[dict get $colours $tag]\"$dash/>\n"
            }
        }
        set left [expr {$left + $width + $margin}]
    }
    set y [expr {$height + 2 * $margin + 20}]
    set x $margin
    dict for {tag colour} $colours {
        append svg "<line x1=\"$x\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$x + 20}]\" y2=\"[expr {$y - 4}]\" stroke=\"$colour\"/>\n"
        append svg "<text x=\"[expr {$x + 26}]\" y=\"$y\">[dict get $names $tag]</text>\n"
        set x [expr {$x + 140}]
    }
    append svg "</svg>\n"
    set handle [open $file w]
    puts -nonewline $handle $svg
    close $handle
    return $file
}

# PGEN_X2: its widths, the Liberty's delays at the middle of the tables,
# and the pgen_pulse bench at each corner and load case
proc pgen_section {} {
    set cell PGEN_X2
    set record [::irloop::record::read $cell]
    set chosen [dict get $record devices]
    set area [::liberty::area [file join $::root lef irpulse.lef] $cell]
    set length [dict get $chosen M2 l]
    set text "$cell\n[string repeat - [string length $cell]]\n\n"
    append text "The shared pulse generator gives a high pulse on CPR and a low pulse on CPFN after each\n"
    append text "rising CK, for the CSP3L latches of a bank. Three inverters with $length um channels (M1 to\n"
    append text "M6) delay CK to CK3N, and the NAND2 M7 to M10 holds the window WN low while CK and CK3N\n"
    append text "are both high. The inverter M11 and M12 and the always-on transmission gate M13 and M14\n"
    append text "split the window into WP and WD, and two equal output inverters (M15 to M18) drive CPFN\n"
    append text "and CPR. The tie devices M19 to M21 hold the gate on. The widths come from the\n"
    append text "logical-effort start for [dict get $record start load] minimum inverters on each output\n"
    append text "(``irloop::effort $cell -record``), and the cell is $area um2.\n\n"

    set rows [list [list device "width (um)" fingers length]]
    foreach device [lsort -dictionary [dict keys $chosen]] {
        set size [dict get $chosen $device]
        set l [expr {[dict exists $size l] ? [dict get $size l] : $::template::device_length}]
        lappend rows [list $device [dict get $size w] [dict get $size nf] $l]
    }
    append text [list_table $rows] \n

    append text "The Liberty gives CPR and CPFN no function, two arcs from the rising CK each\n"
    append text "(``combinational_rise`` and ``combinational_fall``) and ``pulse_clock``, so that\n"
    append text "OpenSTA times a latch on CPR against both edges of the pulse. Its delays at the middle\n"
    append text "of the tables (0.12 ns on CK and 12 fF on each output) are below, with the least time\n"
    append text "that CK must stay high for the trailing edges to keep their time (``min_pulse_width_high``).\n"
    append text "They come from [char_run].\n\n"
    set rows [list [list figure corner CPR CPFN]]
    foreach corner $::corners {
        set liberty [liberty_cell $corner $cell]
        set found [dict create]
        foreach pin {CPR CPFN} {
            set group [lindex [::sheet::children $liberty pin $pin] 0]
            dict set found $pin rise [ps [middle [lindex [::sheet::children [timing $group combinational_rise] cell_rise] 0]]]
            dict set found $pin fall [ps [middle [lindex [::sheet::children [timing $group combinational_fall] cell_fall] 0]]]
        }
        lappend rows [list "CK to the leading edge (ps)" $corner [dict get $found CPR rise] [dict get $found CPFN fall]]
        lappend rows [list "CK to the trailing edge (ps)" $corner [dict get $found CPR fall] [dict get $found CPFN rise]]
        set clock [lindex [::sheet::children $liberty pin CK] 0]
        set high [ps [::sheet::attribute $clock min_pulse_width_high]]
        lappend rows [list "least CK high time (ps)" $corner $high $high]
    }
    append text [list_table $rows] \n

    append text "The ``pgen_pulse`` bench drives CK through an inverter of four times the minimum\n"
    append text "inverter and loads each output with 100 um of Metal2 and the 12 fF of eight CSP3L inputs\n"
    append text "at its far end, with 20 fF of routing on each net (c20) and again with 10 fF on CPR and\n"
    append text "26 fF on CPFN (c10_26). Widths are taken at half the supply at the far end, swings from\n"
    append text "the resting rail, and skews are CPR less CPFN, on the leading and on the trailing edge.\n"
    append text "Each skew must stay within 10 % of the narrower pulse and each swing above 90 %. The\n"
    append text "figures come from $::signoff_run, bench ``pgen_pulse``.\n\n"
    set rows [list [list figure corner c20 c10_26]]
    foreach {row label} {
        width_cpr "CPR width (ps)"
        width_cpfn "CPFN width (ps)"
        swing_cpr "CPR swing (%)"
        swing_cpfn "CPFN swing (%)"
        lead_skew_ps "leading skew (ps)"
        trail_skew_ps "trailing skew (ps)"
        lead_skew "leading skew over the narrower pulse (%)"
        trail_skew "trailing skew over the narrower pulse (%)"
    } {
        foreach corner $::corners {
            lappend rows [list $label $corner [figure pgen_${row}_c20_$cell $corner] \
                [figure pgen_${row}_c10_26_$cell $corner]]
        }
    }
    append text [list_table $rows] \n
    return $text
}

proc list_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

set text ".. generated by doc/datasheet.tcl from $source; do not edit\n\n"
append text "irpulse datasheet\n=================\n\n"
append text "The cells sit on the 12-track ``ir12t`` row (0.48 um sites, 5.04 um high) and run from\n"
append text "1.2 V sg13_lv devices. The library is characterised and verified at typ_1p20V_25C and\n"
append text "slow_1p08V_125C only. Below 25 C it is not verified, and at ss, 1.08 V and -40 C CP3L_X1\n"
append text "fails to write its max_capacitance in one pulse. Every figure below was measured on the\n"
append text "netlists that ``signoff extract`` writes, the kit's cells included.\n\n"

append text "INV_X2\n------\n\n"
append text "Y = !A, an inverter of drive two with the device widths of the kit's ``sg13g2_inv_2``\n"
append text "(nmos 2 x 0.74 um, pmos 2 x 1.12 um). Both cells were run on the same bench with a\n"
append text "120 ps input slew (20 to 80 %) and a 16 fF load. The figures come from $source.\n"
append text "Areas are the LEF sizes.\n\n"
set rows {
    delay_rise "rising delay (ps)"
    delay_fall "falling delay (ps)"
    slew_rise "rising slew (ps)"
    slew_fall "falling slew (ps)"
    cin "input capacitance (fF)"
    leakage "leakage, mean of both states (pW)"
}
append text ".. list-table::\n   :header-rows: 1\n\n"
append text "   * - figure\n     - corner\n     - INV_X2\n     - sg13g2_inv_2\n"
append text "   * - area (um2)\n     - all\n     - $ours\n     - $kit\n"
foreach {row label} $rows {
    foreach corner $corners {
        append text "   * - $label\n     - $corner\n"
        append text "     - [figure inv_x2_$row $corner]\n     - [figure kit_inv_2_$row $corner]\n"
    }
}
set spread 0.0
foreach row {delay_rise delay_fall} {
    foreach corner $corners {
        set spread [expr {max($spread, abs([figure inv_x2_$row $corner] - [figure kit_inv_2_$row $corner]))}]
    }
}
append text "\nThe taller row, and the 0.31 um that P+ Activ keeps from each side edge, make INV_X2\n"
append text "[format %.2f [expr {$ours / $kit}]] times the area of the kit cell, which is four sites wide to its five.\n"
append text "Its delays lie within [format %.2g $spread] ps of the kit cell's at both corners.\n\n"

append text [latch_section TGPL_X1]
append text [latch_section CP3L_X1]
append text [comparison_section]
append text [pgen_section]

append text "TAP\n---\n\n"
append text "A two-site well tap ($tap um2) that ties the NWell to VDD and the substrate to VSS.\n"
append text "The row cells hold no ties. TAP is meant to be placed by OpenROAD with ``tapcell -distance 12.5``,\n"
append text "one every 25 um along each row.\n\n"

append text "FILL_X1, FILL_X2, FILL_X4\n-------------------------\n\n"
set fills [lmap cell {FILL_X1 FILL_X2 FILL_X4} {::liberty::area [file join $root lef irpulse.lef] $cell}]
append text "Fillers of one, two and four sites ([join $fills {, }] um2) that carry the rails, the NWell\n"
append text "and the pSD band and hold no device. The block flow closes every gap of a placed row with them.\n"

set out [file join $root doc datasheet.rst]
set handle [open $out.new w]
puts -nonewline $handle $text
close $handle
file rename -force $out.new $out
