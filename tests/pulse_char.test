package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
foreach part {spice combinational sequential pulse liberty verilog} {
    source [file join $root char $part.tcl]
}
set space [::irloop::topology::for_cell PGEN_X2]
set model [${space}::model]
set ports {CK CPR CPFN VDD VSS}
set built [file join $root build lib irpulse_typ_1p20V_25C.lib]
set netlist [file join $root build extracted PGEN_X2.spice]

# results of every run from fixed numbers

# Delays and transitions (ns) grow by 0.01 a slew row and 0.001 a load
# column. The supply gives 40 fC before the middle of the pulse, 36 fC
# after it and 14 fC at the falling clock. The leakage of 1 uA is far too
# large on purpose, so it shows in the sums. The middle of the pulse is
# 0.5 ns after the window opens, which closes 2.8 ns after it and 2 ns
# before the run stops.
proc fake_results {{changes {}}} {
    set base {
        lead.CPR 0.2 trail.CPR 0.6 lead_transition.CPR 0.05 trail_transition.CPR 0.06
        lead.CPFN 0.25 trail.CPFN 0.65 lead_transition.CPFN 0.07 trail_transition.CPFN 0.08
    }
    set results {}
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set key $i.$j
            foreach {name value} $base {
                dict set results $name.$key [format %.6g [expr {($value + 0.01 * $i + 0.001 * $j) * 1e-9}]]
            }
            dict set results peak.CPR.$key 1.2
            dict set results peak.CPFN.$key 0.0
            foreach {name value} {q_lead -40e-15 q_trail -36e-15 q_reset -14e-15 l_high -1e-6 l_low -1e-6
                    open 0.2e-9 split 0.7e-9 close 3e-9 stop 5e-9} {
                dict set results $name.$key $value
            }
        }
    }
    return [dict merge $results $changes]
}

# The held-high trailing edges come 0.6 ns after the rising clock, the
# bracket's low end fails and its high end passes, and the least high
# time grows from 0.42 ns by 0.01 a slew.
proc fake_widths {{changes {}}} {
    set results {}
    for {set i 0} {$i < 5} {incr i} {
        foreach {name value} [list held.CPR 6e-10 held.CPFN 6e-10 low 0 high 1 \
                width [format %.6g [expr {(0.42 + 0.01 * $i) * 1e-9}]]] {
            dict set results $name.$i $value
        }
    }
    return [dict merge $results $changes]
}

proc log_text {results} {
    set text ""
    dict for {key value} $results {
        append text "RESULT $key $value\n"
    }
    return $text
}

# logs of the static run, of each clock slew and of the least high time in FOLDER
proc fake_logs {folder results {static {}} {widths {}}} {
    if {$static eq {}} {
        set static "RESULT leak.0 4e-10\nRESULT leak.1 3.9e-10\nRESULT cap_rise.CK -7.2e-15\nRESULT cap_fall.CK 6e-15\n"
    }
    if {$widths eq {}} {
        set widths [fake_widths]
    }
    set logs [dict create [file join $folder static] $static [file join $folder width] [log_text $widths]]
    for {set i 0} {$i < 5} {incr i} {
        set text ""
        dict for {key value} $results {
            if {[lindex [split $key .] end-1] == $i} {
                append text "RESULT $key $value\n"
            }
        }
        dict set logs [file join $folder arcs.$i] $text
    }
    return $logs
}

proc fake_cell {{logs {}}} {
    set folder /none/PGEN_X2
    if {$logs eq {}} {
        set logs [fake_logs $folder [fake_results]]
    }
    ::pulse::cell_data PGEN_X2 typ $folder $logs \
        [dict create name PGEN_X2 area 72.576 kind pulse leakage {} pins {} arcs {}] $::model
}

proc arc {data pin type} {
    foreach arc [dict get $data arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc type] eq $type} {
            return $arc
        }
    }
    return -code error "no $type arc into $pin"
}

proc power {data pin kind} {
    foreach group [dict get $data output_power] {
        if {[dict get $group pin] eq $pin} {
            return [dict get $group tables $kind]
        }
    }
    return -code error "no energy of $pin"
}

proc read_text {file} {
    if {![file readable $file]} {
        return -code error "no file $file"
    }
    return [::irloop::read_file $file]
}

# one instance of PGEN_X2 for OpenSTA
proc sta_top {} {
    return [makeFile {module top (ck, cpr, cpfn);
  input ck;
  output cpr, cpfn;
  PGEN_X2 u1 (.CK(ck), .CPR(cpr), .CPFN(cpfn));
endmodule
} pgen_top.v]
}

# OpenSTA on one instance of PGEN_X2 from LIBRARY: the edges from CK to
# each output, and every line that warns
proc sta_edges {library} {
    set script [makeFile [format {read_liberty %s
read_verilog %s
link_design top
report_edges -from u1/CK -to u1/CPR
report_edges -from u1/CK -to u1/CPFN
} $library [sta_top]] pgen_sta.tcl]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    set edges {}
    set output_pin {}
    foreach line [split $output \n] {
        if {[regexp {^CK -> (\S+) (\S+)$} [string trim $line] -> output_pin type]} {
            continue
        }
        if {[regexp {^(\^|v) -> (\^|v)\s} [string trim $line] -> from to]} {
            lappend edges "$output_pin $type $from$to"
        }
    }
    return [list [lsort $edges] [regexp -all -nocase -line {^.*(warning|error).*$} $output]]
}

# the model

test check-good {the model of PGEN_X2 passes} -body {
    ::pulse::check PGEN_X2 $model $ports
} -result {}

test check-port {an output that the netlist lacks stops} -body {
    ::pulse::check PGEN_X2 $model {CK CPR VDD VSS}
} -returnCodes error -result {char: the netlist of PGEN_X2 has no port CPFN}

test check-clock {a clock that the netlist lacks stops} -body {
    ::pulse::check PGEN_X2 [dict replace $model related CLK] $ports
} -returnCodes error -result {char: the netlist of PGEN_X2 has no port CLK}

test check-kind {a pulse from the falling clock stops} -body {
    set changed $model
    dict set changed outputs CPR pulse_clock fall_triggered_high_pulse
    ::pulse::check PGEN_X2 $changed $ports
} -returnCodes error -result {char: PGEN_X2 CPR is a fall_triggered_high_pulse, which this characteriser does not drive}

test check-lead {a low pulse that leads with a rise stops} -body {
    set changed $model
    dict set changed outputs CPFN lead rise
    ::pulse::check PGEN_X2 $changed $ports
} -returnCodes error -result {char: PGEN_X2 CPFN is a rise_triggered_low_pulse that leads with a rise}

# the decks

test deck-edges {both edges of each output are timed from the rising clock} -body {
    set deck [::pulse::arc_deck PGEN_X2 typ /none/PGEN_X2.spice $ports $model 2]
    set found {}
    foreach {name node edge} {dlead cpr rise dtrail cpr fall dlead cpfn fall dtrail cpfn rise} {
        lappend found [regexp -line "^meas tran ${name}_${node}_2_3 trig v\\(ck\\) val=0.6 rise=1 targ v\\($node\\) val=0.6 $edge=1\$" $deck]
    }
    lappend found [regexp -line {^let split_2_3 = 0.3e-9 \+ \(dlead_cpr_2_3 \+ dtrail_cpr_2_3\) / 2$} $deck]
    lappend found [regexp -all -line {^tran } $deck]
    set found
} -result {1 1 1 1 1 5}

test deck-loads {both outputs carry the same load in each run} -body {
    set deck [::pulse::arc_deck PGEN_X2 slow /none/PGEN_X2.spice $ports $model 0]
    regexp -all -line {^alter cload_(cpr|cpfn) c=0.03p$} $deck
} -result 2

test deck-width {held-high runs, a checked bracket and a fixed bisection at every clock slew} -body {
    set deck [::pulse::width_deck PGEN_X2 slow /none/PGEN_X2.spice $ports $model]
    list [regexp -all -line {^meas tran held_cpr trig v\(ck\) val=0.54 rise=1 targ v\(cpr\) val=0.54 fall=1$} $deck] \
        [regexp -all -line {^meas tran trail_cpfn trig v\(ck\) val=0.54 rise=1 targ v\(cpfn\) val=0.54 rise=1$} $deck] \
        [regexp -all -line {^set width = 8e-11$} $deck] [regexp -all -line {^set width = 1.92e-09$} $deck] \
        [regexp -all -line {^repeat 10$} $deck] [regexp -all -line {^cload_(cpr|cpfn) (cpr|cpfn) 0 0.03p$} $deck] \
        [regexp -all -line {^if \(\$low_pass eq 0\) and \(\$high_pass eq 1\)$} $deck]
} -result {5 15 5 5 5 2 5}

test jobs {the least high time first, one static run and one run per clock slew} -body {
    lmap job [::pulse::jobs PGEN_X2 typ /none/PGEN_X2.spice $ports $model /out] {
        file tail [lindex $job 0]
    }
} -result {width static arcs.0 arcs.1 arcs.2 arcs.3 arcs.4}

# the verdict of each trial, from ngspice on fixed trailing edges (ns)
# with both held-high edges at HELD
proc verdicts {held cases} {
    set lines [list "* verdicts" ".control" \
        "set held_cpr = ${held}e-9" "set held_cpfn = ${held}e-9"]
    foreach {cpr cpfn} $cases {
        lappend lines "let trail_cpr = ${cpr}e-9" "let trail_cpfn = ${cpfn}e-9"
        lappend lines {*}[split [string trim [::pulse::verdict {CPR CPFN}]] \n]
        lappend lines "echo VERDICT \$&pass"
    }
    lappend lines quit .endc .end
    set deck [makeFile [join $lines \n] verdicts.sp]
    set log [exec ngspice -b $deck 2>@1]
    set problem [::irloop::ngspice_problem $log]
    if {$problem ne ""} {
        return -code error "the verdicts failed: $problem"
    }
    return [regexp -all -inline -line {^VERDICT (\S+)$} $log]
}

# 5 % of 0.6 ns is 30 ps, either way and on either output
test verdict-share {a trailing edge just inside 5 % passes and one just past fails} -body {
    lmap {- verdict} [verdicts 0.6 {
        0.6299 0.6 0.6301 0.6 0.5701 0.6 0.5699 0.6
        0.6 0.6299 0.6 0.6301 0.6 0.5701 0.6 0.5699
    }] {set verdict}
} -result {1 0 1 0 1 0 1 0}

# 5 % of 20 ps is 1 ps, under the 2 ps floor
test verdict-floor {on a short edge 2 ps decides, either way} -body {
    lmap {- verdict} [verdicts 0.02 {0.0219 0.02 0.0221 0.02 0.0181 0.02 0.0179 0.02}] {set verdict}
} -result {1 0 1 0}

# the tables

test tables-delays {each edge goes to the table of its direction, slews by row} -body {
    set data [fake_cell]
    list [lindex [dict get [arc $data CPR combinational_rise] tables cell_rise] 2 3] \
        [lindex [dict get [arc $data CPR combinational_fall] tables cell_fall] 2 3] \
        [lindex [dict get [arc $data CPFN combinational_fall] tables cell_fall] 2 3] \
        [lindex [dict get [arc $data CPFN combinational_rise] tables cell_rise] 2 3] \
        [lindex [dict get [arc $data CPR combinational_rise] tables rise_transition] 0 4] \
        [lindex [dict get [arc $data CPFN combinational_rise] tables rise_transition] 4 0]
} -result {0.223 0.623 0.273 0.673 0.054 0.12}

test tables-senses {a rising output is positive unate and a falling one negative} -body {
    set data [fake_cell]
    lmap arc [dict get $data arcs] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense] [lsort [dict keys [dict get $arc tables]]]
    }
} -result {{CPR combinational_rise positive_unate {cell_rise loads rise_transition slews}} {CPR combinational_fall negative_unate {cell_fall fall_transition loads slews}} {CPFN combinational_rise positive_unate {cell_rise loads rise_transition slews}} {CPFN combinational_fall negative_unate {cell_fall fall_transition loads slews}}}

# By hand at the middle load of 12 fF and 1.2 V: before the middle,
# 1.2 V x (40 fC - 1 uA x 0.5 ns) less CPR's 12 fF x 1.44 V^2 is 30.12 fJ,
# 15.06 fJ to each output; after it, 1.2 V x (36 fC - 1 uA x 2.3 ns) less
# CPFN's 17.28 fJ is 23.16 fJ, 11.58 fJ each. The falling clock takes
# 1.2 V x (14 fC - 1 uA x 2 ns), 14.4 fJ.
test tables-energy {the energy of each half of the pulse matches a hand calculation} -body {
    set data [fake_cell]
    set reset [dict get [lindex [dict get $data input_power] 0] tables fall_power]
    list [lindex [power $data CPR rise_power] 2 2] [lindex [power $data CPFN fall_power] 2 2] \
        [lindex [power $data CPR fall_power] 2 2] [lindex [power $data CPFN rise_power] 2 2] \
        [lindex $reset 2] [llength $reset] \
        [dict exists [lindex [dict get $data input_power] 0] tables rise_power]
} -result {0.01506 0.01506 0.01158 0.01158 0.0144 5 0}

test tables-static {leakage per clock level and the clock's capacitance} -body {
    set data [fake_cell]
    list [dict get $data leakage] [dict get $data pins CK]
} -result {{!CK 400 CK 390} {direction input clock true max_transition 0.35 min_pulse_width_high 0.46 capacitance 0.0055 rise_capacitance 0.006 fall_capacitance 0.005}}

test tables-outputs {the outputs have no function, their pulse kind and the last load} -body {
    set data [fake_cell]
    list [dict get $data pins CPR] [dict get $data pins CPFN]
} -result {{direction output pulse_clock rise_triggered_high_pulse max_capacitance 0.06} {direction output pulse_clock rise_triggered_low_pulse max_capacitance 0.06}}

test tables-trail-equal {a trailing edge no later than the leading edge stops} -body {
    ::pulse::tables PGEN_X2 typ $model [fake_results {trail.CPFN.3.1 2.81e-10}]
} -returnCodes error -result {char: PGEN_X2 CPFN trails at 3.1 at 0.281 ns, not after its lead at 0.281 ns}

test tables-trail-after {a trailing edge just after the leading edge passes} -body {
    set tables [::pulse::tables PGEN_X2 typ $model [fake_results {trail.CPFN.3.1 2.82e-10}]]
    expr {[dict size $tables] > 0}
} -result 1

test tables-lead {a leading edge before the clock stops} -body {
    ::pulse::tables PGEN_X2 typ $model [fake_results {lead.CPR.0.0 -1e-12}]
} -returnCodes error -result {char: PGEN_X2 CPR leads at 0.0 by -0.001 ns}

test tables-transition {a transition of zero stops} -body {
    ::pulse::tables PGEN_X2 typ $model [fake_results {trail_transition.CPR.4.4 0}]
} -returnCodes error -result {char: PGEN_X2 CPR trail_transition at 4.4 is 0 ns}

# 90 % of 1.2 V is 1.08 V above the low rest of CPR and below the high rest of CPFN
foreach {name output peak verdict} {
    high-short CPR 1.0788 1 high-enough CPR 1.0812 0
    low-short CPFN 0.1212 1 low-enough CPFN 0.1188 0
} {
    test tables-swing-$name "a pulse of $output to $peak V at 1.2 V" -body {
        catch {::pulse::tables PGEN_X2 typ $model [fake_results [list peak.$output.1.4 $peak]]} message
        list [string match "*swings to $peak V, short of 90 % of the supply" $message]
    } -result $verdict
}

test logs-missing {a run without one of its values stops} -body {
    set logs [fake_logs /none/PGEN_X2 [dict remove [fake_results] peak.CPFN.2.3]]
    fake_cell $logs
} -returnCodes error -result {char: PGEN_X2 at typ arcs: no value for peak.CPFN.2.3}

test logs-garbled {a value that is no number stops} -body {
    set logs [fake_logs /none/PGEN_X2 [fake_results {q_trail.1.1 -3.6e-14x}]]
    fake_cell $logs
} -returnCodes error -result {char: PGEN_X2 at typ arcs: q_trail.1.1 = '-3.6e-14x' is not a number}

test logs-static {a static run without the clock's capacitance stops} -body {
    fake_cell [fake_logs /none/PGEN_X2 [fake_results] "RESULT leak.0 4e-10\nRESULT leak.1 3.9e-10\n"]
} -returnCodes error -result {char: PGEN_X2 static at typ: no value for cap_rise.CK}

# the least high time

test width-greatest {the greatest least high time over the slews, in either order} -body {
    set rising [fake_cell [fake_logs /none/PGEN_X2 [fake_results] {} [fake_widths {width.0 4.1e-10 width.4 4.6e-10}]]]
    set falling [fake_cell [fake_logs /none/PGEN_X2 [fake_results] {} [fake_widths {width.0 4.6e-10 width.4 4.1e-10}]]]
    list [dict get $rising pins CK min_pulse_width_high] [dict get $falling pins CK min_pulse_width_high] \
        [::pulse::greatest {0.3 0.5 0.4}] [::pulse::greatest {0.5 0.3 0.4}] [::pulse::greatest {0.4 0.3 0.5}]
} -result {0.46 0.46 0.5 0.5 0.5}

test width-slews {one least high time per clock slew, in ns} -body {
    ::pulse::least_high PGEN_X2 typ $model [fake_widths]
} -result {0.42 0.43 0.44 0.45 0.46}

test width-low-end {a bracket whose low end passes stops} -body {
    ::pulse::least_high PGEN_X2 typ $model [fake_widths {low.2 1}]
} -returnCodes error -result {char: PGEN_X2 at typ, 0.12 ns clock slew: a clock high for 0.05 ns already passes, so the bracket holds no least high time}

test width-high-end {a bracket whose high end fails stops} -body {
    ::pulse::least_high PGEN_X2 slow $model [fake_widths {high.4 0}]
} -returnCodes error -result {char: PGEN_X2 at slow, 0.35 ns clock slew: a clock high for 1.92 ns still moves a trailing edge, so the bracket holds no least high time}

test width-outside {a least high time at the low end of the bracket stops} -body {
    ::pulse::least_high PGEN_X2 typ $model [fake_widths {width.1 5e-11}]
} -returnCodes error -result {char: PGEN_X2 at typ, 0.04 ns clock slew: least high time 0.05 ns lies outside 0.05 to 1.2 ns}

test width-held {a held-high trailing edge at the rising clock stops} -body {
    ::pulse::least_high PGEN_X2 typ $model [fake_widths {held.CPFN.0 0}]
} -returnCodes error -result {char: PGEN_X2 at typ, 0.01 ns clock slew: CPFN trails the held-high clock by 0 s}

test width-missing {a least high time run without one of its values stops} -body {
    fake_cell [fake_logs /none/PGEN_X2 [fake_results] {} [dict remove [fake_widths] width.3]]
} -returnCodes error -result {char: PGEN_X2 at typ least high time: no value for width.3}

test width-garbled {a least high time that is no number stops} -body {
    fake_cell [fake_logs /none/PGEN_X2 [fake_results] {} [fake_widths {held.CPR.2 6.3e-10x}]]
} -returnCodes error -result {char: PGEN_X2 at typ least high time: held.CPR.2 = '6.3e-10x' is not a number}

# Liberty and Verilog of the fixed cell

test liberty-text {no function, a pulse kind on each output and the passive template} -body {
    set file [file join [temporaryDirectory] pgen_typ.lib]
    ::liberty::write $file pgen_typ typ [list [fake_cell]]
    set text [read_text $file]
    list [regexp -all {function :} $text] \
        [regexp -all {pulse_clock : rise_triggered_high_pulse;} $text] \
        [regexp -all {pulse_clock : rise_triggered_low_pulse;} $text] \
        [regexp -all {timing_type : combinational_rise;\s+cell_rise} $text] \
        [regexp -all {timing_type : combinational_fall;\s+cell_fall} $text] \
        [regexp -all {max_capacitance : 0.06;} $text] \
        [regexp -all {power_lut_template \(passive_5\)} $text] \
        [regexp -all {constraint_3x3} $text] \
        [regexp -all {fall_power \(passive_5\)} $text] \
        [regexp -all {rise_power \(passive_5\)} $text] \
        [regexp -all {min_pulse_width_high : 0.46;} $text]
} -result {0 1 1 2 2 2 1 0 1 0 1}

test liberty-sta {OpenSTA finds a rising and a falling arc into each output, with no warning} -body {
    set file [file join [temporaryDirectory] pgen_typ.lib]
    ::liberty::write $file pgen_typ typ [list [fake_cell]]
    sta_edges $file
} -result {{{CPFN combinational ^^} {CPFN combinational ^v} {CPR combinational ^^} {CPR combinational ^v}} 0}

# OpenSTA turns the figure into a width arc of CK. It checks pulse widths
# only where a clock tree ends, and CK drives on to the outputs, so the
# figure is read but not checked at this pin.
test liberty-sta-width {OpenSTA reads the least high time as a width arc of CK, with no warning} -body {
    set file [file join [temporaryDirectory] pgen_typ.lib]
    ::liberty::write $file pgen_typ typ [list [fake_cell]]
    set script [makeFile [format {read_liberty %s
read_verilog %s
link_design top
report_edges -from u1/CK -to u1/CK
} $file [sta_top]] pgen_width.tcl]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -line {^CK -> CK width$} [string trim $output]] [regexp -line {^\s*\^ -> v\s} $output] \
        [regexp -all -nocase -line {^.*(warning|error).*$} $output]
} -result {1 1 0}

test liberty-yosys {Yosys reads the pulse Liberty without a warning} -body {
    set file [file join [temporaryDirectory] pgen_typ.lib]
    ::liberty::write $file pgen_typ typ [list [fake_cell]]
    string trim [exec yosys -q -p "read_liberty -lib $file" 2>@1]
} -result {}

test verilog-module {a behavioural pulse with both edges in the specify block} -body {
    ::verilog::module [fake_cell]
} -result {`celldefine
module PGEN_X2 (CK, CPR, CPFN);
  input CK;
  output CPR;
  output CPFN;
  reg pulse;
  initial pulse = 1'b0;
  always @(posedge CK) begin
    pulse <= 1'b1;
    pulse <= #0.4 1'b0;
  end
  assign CPR = pulse;
  assign CPFN = ~pulse;
  specify
    (posedge CK => (CPR : 1'b1)) = (0.222, 0.622);
    (posedge CK => (CPFN : 1'b0)) = (0.672, 0.272);
  endspecify
endmodule
`endcelldefine
}

# a clock high for 2 ns and then for 0.3 ns, shorter than the pulse: each
# edge still follows the rising clock by its delay
test verilog-iverilog {Icarus moves both edges of each pulse by the specify delays} -body {
    set model_file [file join [temporaryDirectory] pgen.v]
    ::verilog::write $model_file [list [fake_cell]]
    set bench [makeFile {
`timescale 1ns/1ps
module bench;
  reg CK = 0;
  wire CPR, CPFN;
  PGEN_X2 dut (.CK(CK), .CPR(CPR), .CPFN(CPFN));
  always @(CPR or CPFN) if ($realtime > 0.9) $display("%0.3f %b %b", $realtime, CPR, CPFN);
  initial begin
    #1 CK = 1; #2 CK = 0; #2 CK = 1; #0.3 CK = 0; #3 $finish;
  end
endmodule
} pgen_bench.v]
    set binary [file join [temporaryDirectory] pgen_bench]
    exec iverilog -gspecify -o $binary $bench $model_file 2>@1
    lmap line [split [string trim [exec vvp -n $binary]] \n] {
        if {![regexp {^[0-9.]+ [01] [01]$} $line]} continue
        set line
    }
} -result {{1.222 1 1} {1.272 1 0} {1.622 0 0} {1.672 0 1} {5.222 1 1} {5.272 1 0} {5.622 0 0} {5.672 0 1}}

# the characterised library of this build

# value of a table at row I and column J in the TYPE timing group (or in
# internal_power with TYPE empty) of PIN of PGEN_X2
proc table_value {text pin type kind i j} {
    set start [string first "cell (PGEN_X2)" $text]
    if {$start < 0} {
        return -code error "the Liberty has no PGEN_X2"
    }
    set cell [string range $text $start end]
    set from [string first "pin ($pin)" $cell]
    if {$from < 0} {
        return -code error "PGEN_X2 has no pin $pin"
    }
    set to [string first "    pin (" $cell [expr {$from + 1}]]
    set block [string range $cell $from [expr {$to < 0 ? "end" : $to - 1}]]
    set at [expr {$type eq "" ? [string first "internal_power" $block] : [string first "timing_type : $type;" $block]}]
    set at [string first "$kind (" $block $at]
    if {$at < 0} {
        return -code error "pin $pin has no $kind for '$type'"
    }
    set at [string first "values" $block $at]
    set values [string range $block $at [string first ");" $block $at]]
    set rows [lmap {- row} [regexp -all -inline {"([^"]*)"} $values] {split [string map {" " ""} $row] ,}]
    return [lindex $rows $i $j]
}

proc attribute {text pin name} {
    set cell [string range $text [string first "cell (PGEN_X2)" $text] end]
    set block [string range $cell [string first "pin ($pin)" $cell] end]
    if {![regexp "$name : (\[^;\]+);" $block -> value]} {
        return -code error "pin $pin of PGEN_X2 has no $name"
    }
    return $value
}

proc leakage {text when} {
    set cell [string range $text [string first "cell (PGEN_X2)" $text] end]
    if {![regexp "value : (\[^;\]+);\\s*when : \"$when\";" $cell -> value]} {
        return -code error "PGEN_X2 has no leakage when $when"
    }
    return $value
}

test table-reader {the reader takes the row of the slew and the column of the load} -body {
    set file [file join [temporaryDirectory] pgen_typ.lib]
    ::liberty::write $file pgen_typ typ [list [fake_cell]]
    set text [read_text $file]
    list [table_value $text CPR combinational_fall cell_fall 2 3] \
        [table_value $text CPFN combinational_rise rise_transition 4 0] \
        [table_value $text CPFN "" rise_power 2 2] [leakage $text !CK] [attribute $text CK fall_capacitance]
} -result {0.623 0.12 0.01158 400 0.005}

test built-sta {OpenSTA reads the built typical Liberty and finds both arcs into each output} -body {
    sta_edges $built
} -result {{{CPFN combinational ^^} {CPFN combinational ^v} {CPR combinational ^^} {CPR combinational ^v}} 0}

# runs a deck of TITLE and LINES on the extracted PGEN_X2 at typ in its own
# folder under NAME, and returns the log
proc second_deck {name title lines} {
    if {![file readable $::netlist]} {
        return -code error "no extracted PGEN_X2 at $::netlist"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    ::irloop::spiceinit $folder
    set deck [join [list "* $title" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".temp 25" \
        ".option klu method=gear reltol=1e-3" \
        ".include $::netlist" \
        "vdd vdd 0 1.2" \
        "vss vss 0 0" {*}$lines] \n]
    ::irloop::write_file [file join $folder deck.sp] $deck
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $folder
    catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} log
    unset ::env(SPICE_USERINIT_DIR)
    set problem [::irloop::ngspice_problem $log]
    if {$problem ne ""} {
        return -code error "the run of $name failed: $problem"
    }
    return $log
}

# a second simulation of the middle grid point (0.12 ns clock slew, 12 fF on
# each output) at typ, with a pulse source, its own windows and a dc sweep
# for the leakage
proc second_run {} {
    if {[info exists ::second_log]} {
        return $::second_log
    }
    set ::second_log [second_deck pgen_second "PGEN_X2 at typ, 0.12 ns clock slew and 12 fF on each output" [list \
        "vck ck 0 pulse(0 1.2 1n 0.2n 0.2n 3n 20n)" \
        "x1 ck cpr cpfn vdd vss PGEN_X2" \
        "c1 cpr 0 12f" \
        "c2 cpfn 0 12f" \
        ".control" \
        "dc vck 0 1.2 1.2" \
        "let leak = -1.2 * i(vdd) - v(ck) * i(vck)" \
        "print leak\[0\] leak\[1\]" \
        "destroy all" \
        "tran 1p 9n 0 2p" \
        "meas tran cpr_lead trig v(ck) val=0.6 rise=1 targ v(cpr) val=0.6 rise=1" \
        "meas tran cpr_trail trig v(ck) val=0.6 rise=1 targ v(cpr) val=0.6 fall=1" \
        "meas tran cpfn_lead trig v(ck) val=0.6 rise=1 targ v(cpfn) val=0.6 fall=1" \
        "meas tran cpfn_trail trig v(ck) val=0.6 rise=1 targ v(cpfn) val=0.6 rise=1" \
        "meas tran cpr_slew trig v(cpr) val=0.24 rise=1 targ v(cpr) val=0.96 rise=1" \
        "meas tran cpfn_slew trig v(cpfn) val=0.24 rise=1 targ v(cpfn) val=0.96 rise=1" \
        "meas tran ck_rise integ i(vck) from=0.5n to=3.5n" \
        "meas tran ck_fall integ i(vck) from=3.5n to=8.5n" \
        "meas tran event integ i(vdd) from=0.9n to=4.1n" \
        "meas tran reset integ i(vdd) from=4.1n to=8.9n" \
        "quit" ".endc" ".end"]]
    return $::second_log
}

proc measured {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        return -code error "no $name in the log"
    }
    if {![string is double -strict $value]} {
        return -code error "$name = '$value' in the log is not a number"
    }
    return $value
}

# within 5 % or 2 ps, whichever is larger, for times in ns
proc agrees {liberty second} {
    expr {abs($liberty - $second) <= max(0.05 * abs($second), 0.002)}
}

test measured-missing {a log without the value fails} -body {
    measured "cpr_lead = 2.1e-10\n" cpr_trail
} -returnCodes error -result {no cpr_trail in the log}

test measured-garbled {a garbled value fails} -body {
    measured "cpr_lead = 2.1e-10x targ=1\n" cpr_lead
} -returnCodes error -result {cpr_lead = '2.1e-10x' in the log is not a number}

test agrees-band {5 % or 2 ps, either way round} -body {
    list [agrees 0.2099 0.2] [agrees 0.2101 0.2] [agrees 0.1901 0.2] [agrees 0.1899 0.2] \
        [agrees 0.0219 0.02] [agrees 0.0221 0.02]
} -result {1 0 1 0 1 0}

test second-delays {both edges of both outputs and two transitions agree with the second run} -body {
    set text [read_text $built]
    set log [second_run]
    set found {}
    foreach {pin type kind name} {
        CPR combinational_rise cell_rise cpr_lead
        CPR combinational_fall cell_fall cpr_trail
        CPFN combinational_fall cell_fall cpfn_lead
        CPFN combinational_rise cell_rise cpfn_trail
        CPR combinational_rise rise_transition cpr_slew
        CPFN combinational_rise rise_transition cpfn_slew
    } {
        set liberty [table_value $text $pin $type $kind 2 2]
        set second [expr {[measured $log $name] * 1e9}]
        if {![agrees $liberty $second]} {
            lappend found "$pin $kind $liberty ns, second run $second ns"
        }
    }
    set found
} -result {}

# the Liberty's four output energies add up to the energy of the whole
# rising clock, which the second run takes in one window less leakage and
# both loads' C V^2 (12 fF x 1.44 V^2 each)
test second-figures {clock capacitance, leakage and energy agree with the second run within 5 %} -body {
    set text [read_text $built]
    set log [second_run]
    if {![regexp -line {^leak\[0\]\s*=\s*(\S+)} $log -> low] || ![regexp -line {^leak\[1\]\s*=\s*(\S+)} $log -> high]} {
        return -code error "no leakage in the second run"
    }
    set event [expr {1.2 * -[measured $log event] - $high * 3.2e-9 - 2 * 12e-15 * 1.44}]
    set reset [expr {1.2 * -[measured $log reset] - $low * 4.8e-9}]
    set energy 0.0
    foreach pin {CPR CPFN} {
        foreach kind {rise_power fall_power} {
            set energy [expr {$energy + [table_value $text $pin "" $kind 2 2]}]
        }
    }
    set found {}
    foreach {name liberty second} [list \
            rise_capacitance [attribute $text CK rise_capacitance] [expr {abs([measured $log ck_rise]) / 1.2 * 1e12}] \
            fall_capacitance [attribute $text CK fall_capacitance] [expr {abs([measured $log ck_fall]) / 1.2 * 1e12}] \
            leakage_low [leakage $text !CK] [expr {$low * 1e12}] \
            leakage_high [leakage $text CK] [expr {$high * 1e12}] \
            rising_clock $energy [expr {$event * 1e12}] \
            falling_clock [table_value $text CK "" fall_power 0 2] [expr {$reset * 1e12}]] {
        if {abs($liberty - $second) > 0.05 * abs($second)} {
            lappend found "$name $liberty, second run $second"
        }
    }
    set found
} -result {}

# a second simulation at typ of three copies of the cell with 30 fF on
# each output, their clocks rising with a 0.12 ns slew and high for 3 ns,
# for WIDTH (ns) and for 30 % less
proc width_run {width} {
    set lines {}
    set run 0
    foreach high [list 3.0 $width [expr {0.7 * $width}]] {
        incr run
        # the pulse source's width runs from the top of its rise to the
        # top of its fall, one ramp short of the 50 % width
        lappend lines "vck$run ck$run 0 pulse(0 1.2 1n 0.2n 0.2n [format %.6g [expr {$high - 0.2}]]n 20n)" \
            "x$run ck$run cpr$run cpfn$run vdd vss PGEN_X2" "cr$run cpr$run 0 30f" "cf$run cpfn$run 0 30f"
    }
    lappend lines ".control" "tran 1p 5n 0 2p"
    set run 0
    foreach name {held least short} {
        incr run
        lappend lines "meas tran ${name}_cpr trig v(ck$run) val=0.6 rise=1 targ v(cpr$run) val=0.6 fall=1" \
            "meas tran ${name}_cpfn trig v(ck$run) val=0.6 rise=1 targ v(cpfn$run) val=0.6 rise=1"
    }
    lappend lines quit .endc .end
    return [second_deck pgen_width "PGEN_X2 at typ, clock high for 3 ns, $width ns and 30 % less" $lines]
}

test second-high-time {the least high time keeps both trailing edges within 5 % and 30 % less moves one further} -body {
    set width [attribute [read_text $built] CK min_pulse_width_high]
    set log [width_run $width]
    set kept {}
    set moved 0
    foreach node {cpr cpfn} {
        set held [expr {[measured $log held_$node] * 1e9}]
        lappend kept [agrees [expr {[measured $log least_$node] * 1e9}] $held]
        set short [expr {[measured $log short_$node] * 1e9}]
        if {abs($short - $held) > 0.05 * $held} {
            set moved 1
        }
    }
    list {*}$kept $moved
} -result {1 1 1}

foreach name {pgen_typ.lib pgen.v pgen_bench pgen_second pgen_width verdicts.sp} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
