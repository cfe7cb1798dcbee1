# behavioural Verilog with specify delays from the typical Liberty tables

namespace eval ::verilog {}

# Liberty function to a Verilog expression
proc ::verilog::expression {function} {
    return [string map {! ~ + | * &} $function]
}

# a table's value at its middle grid point
proc ::verilog::middle {rows} {
    set i [expr {[llength $rows] / 2}]
    set row [lindex $rows $i]
    return [lindex $row [expr {[llength $row] / 2}]]
}

# the greater of two values, as numbers
proc ::verilog::greater {a b} {
    return [expr {$a >= $b ? $a : $b}]
}

# one $setuphold from the greater of the rise and fall middle points
proc ::verilog::checks {constraints} {
    set limits [dict create]
    foreach group $constraints {
        set type [dict get $group type]
        if {$type ni {setup_rising hold_rising}} {
            continue
        }
        set tables [dict get $group tables]
        dict set limits $type [greater [middle [dict get $tables rise_constraint]] \
            [middle [dict get $tables fall_constraint]]]
        dict set limits pins [list [dict get $group related] [dict get $group pin]]
    }
    if {![dict exists $limits setup_rising] || ![dict exists $limits hold_rising]} {
        return ""
    }
    lassign [dict get $limits pins] clock data
    return "    \$setuphold(posedge $clock, $data, [dict get $limits setup_rising], [dict get $limits hold_rising]);\n"
}

# related pin and the middle cell_rise and cell_fall of the arcs into PIN
proc ::verilog::edges {arcs pin} {
    set found [dict create]
    foreach arc $arcs {
        if {[dict get $arc pin] ne $pin} {
            continue
        }
        dict set found related [dict get $arc related]
        foreach kind {cell_rise cell_fall} {
            if {[dict exists $arc tables $kind]} {
                dict set found $kind [middle [dict get $arc tables $kind]]
            }
        }
    }
    foreach key {related cell_rise cell_fall} {
        if {![dict exists $found $key]} {
            return -code error "char: no $key of $pin for its Verilog"
        }
    }
    return [list [dict get $found related] [dict get $found cell_rise] [dict get $found cell_fall]]
}

# a pulse as wide as the typical one from the clock edge. The specify
# delays then move both of its edges, each from the rising clock.
proc ::verilog::pulse {clock width} {
    set text "  reg pulse;\n"
    append text "  initial pulse = 1'b0;\n"
    append text "  always @(posedge $clock) begin\n"
    append text "    pulse <= 1'b1;\n"
    append text "    pulse <= #$width 1'b0;\n"
    append text "  end\n"
    return $text
}

proc ::verilog::module {data} {
    set name [dict get $data name]
    set pins [dict keys [dict get $data pins]]
    set arcs [dict get $data arcs]
    set pulses [dict filter [dict get $data pins] script {pin info} {dict exists $info pulse_clock}]
    set text "`celldefine\n"
    append text "module $name ([join $pins {, }]);\n"
    dict for {pin info} [dict get $data pins] {
        append text "  [dict get $info direction] $pin;\n"
    }
    if {[dict exists $data ff]} {
        set ff [dict get $data ff]
        append text "  reg [dict get $ff state];\n"
        append text "  always @(posedge [dict get $ff clocked_on]) [dict get $ff state] <= [expression [dict get $ff next_state]];\n"
    }
    if {[dict size $pulses]} {
        set pin [lindex [dict keys $pulses] 0]
        lassign [edges $arcs $pin] clock rise fall
        if {[dict get $pulses $pin pulse_clock] eq "rise_triggered_high_pulse"} {
            set width [expr {$fall - $rise}]
        } else {
            set width [expr {$rise - $fall}]
        }
        append text [pulse $clock [format %.6g $width]]
    }
    dict for {pin info} [dict get $data pins] {
        if {[dict get $info direction] ne "output"} {
            continue
        }
        if {[dict exists $pulses $pin]} {
            set level [expr {[dict get $info pulse_clock] eq "rise_triggered_high_pulse" ? "pulse" : "~pulse"}]
            append text "  assign $pin = $level;\n"
        } else {
            append text "  assign $pin = [expression [dict get $info function]];\n"
        }
    }
    if {[llength $arcs]} {
        append text "  specify\n"
        dict for {pin info} $pulses {
            lassign [edges $arcs $pin] related rise fall
            set level [expr {[dict get $info pulse_clock] eq "rise_triggered_high_pulse" ? "1'b1" : "1'b0"}]
            append text "    (posedge $related => ($pin : $level)) = ($rise, $fall);\n"
        }
        foreach arc $arcs {
            if {[dict exists $pulses [dict get $arc pin]]} {
                continue
            }
            set tables [dict get $arc tables]
            set rise [middle [dict get $tables cell_rise]]
            set fall [middle [dict get $tables cell_fall]]
            if {[dict get $arc type] eq "rising_edge"} {
                set ff [dict get $data ff]
                append text "    (posedge [dict get $arc related] => ([dict get $arc pin] : [dict get $ff next_state])) = ($rise, $fall);\n"
            } else {
                append text "    ([dict get $arc related] => [dict get $arc pin]) = ($rise, $fall);\n"
            }
        }
        if {[dict exists $data constraints]} {
            append text [checks [dict get $data constraints]]
        }
        append text "  endspecify\n"
    }
    append text "endmodule\n`endcelldefine\n"
    return $text
}

proc ::verilog::write {file cells} {
    set text "// generated by char/char.tcl from the typical Liberty tables; do not edit\n"
    append text "`timescale 1ns/1ps\n\n"
    foreach data $cells {
        append text [module $data] \n
    }
    ::irloop::write_file $file $text
}
