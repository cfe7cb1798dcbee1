package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
foreach part {spice combinational liberty verilog} {
    source [file join $root char $part.tcl]
}

# runs the characteriser's command line; returns {exit stderr}
proc char {args} {
    set kit $::env(PDK_ROOT)
    if {[lindex $args 0] eq "-kit"} {
        set args [lassign $args - kit]
    }
    set errors [makeFile {} errors.txt]
    set status [catch {exec env PDK_ROOT=$kit [info nameofexecutable] \
        [file join $::root char char.tcl] {*}$args > /dev/null 2> $errors}]
    set handle [open $errors r]
    set text [string trim [read $handle]]
    close $handle
    return [list $status $text]
}

test results-good {values are read from RESULT lines} -body {
    ::spice::results "x\nRESULT a 1.5e-12\nRESULT b -2\n" {a b} here
} -result {a 1.5e-12 b -2}

test results-missing {a value that a run did not print stops} -body {
    ::spice::results "RESULT a 1\n" {a b} "INV_X2 static"
} -returnCodes error -result "char: INV_X2 static: no value for b"

foreach value {nan inf 1.2.3 {}} {
    test results-garbled-$value "a value '$value' that is no number stops" -body {
        ::spice::results "RESULT a 1\nRESULT b $value\n" {a b} here
    } -returnCodes error -match glob -result "char: here: *"
}

test errors-clean {a clean log has no error} -body {
    ::spice::errors "Circuit: x\nNo. of Data Rows : 10\nRESULT a 1\n"
} -result {}

foreach {name line} {
    error {Error: measure d_rise : bad syntax}
    step  {doAnalyses: TRAN:  Timestep too small; time = 1e-09}
    meas  { meas tran d_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1 failed!}
    abort {simulation(s) aborted}
} {
    test errors-$name "a log with '$line' is refused" -body {
        expr {[::spice::errors "ok\n$line\nok"] ne ""}
    } -result 1
}

test grid-loads {loads scale with the drive in the name} -body {
    list [lindex [::grid::loads INV_X2] end] [lindex [::grid::loads CP3L_X1] end] [lindex [::grid::loads TGPL_X4] 0]
} -result {0.12 0.06 0.002}

# a hand calculation of one edge: 12 fC from VDD over a 2 ns window with 1 nA
# leakage at 1.2 V is 1.2 * (12e-15 - 2e-18) J; a rising output also
# gives back the load's C V^2 (1 fF at 1.2 V is 1.44 fJ)
test energy-hand {the energy tables match a hand calculation} -body {
    set results {}
    foreach i {0 1 2 3 4} {
        foreach j {0 1 2 3 4} {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                dict set results $name.$i.$j 1e-11
            }
            dict set results q_rise.$i.$j -12e-15
            dict set results q_fall.$i.$j -12e-15
            dict set results l_rise.$i.$j -1e-9
            dict set results l_fall.$i.$j -1e-9
            dict set results window.$i.$j 2e-9
        }
    }
    set tables [::comb::arc_tables INV_X2 typ $results]
    set fall [lindex [dict get $tables fall_power] 0 0]
    set rise [lindex [dict get $tables rise_power] 0 0]
    set load [lindex [::grid::loads INV_X2] 0]
    list [expr {abs($fall - 1.2 * (12e-15 - 2e-18) * 1e12) < 1e-9}] \
        [expr {abs($rise - (1.2 * (12e-15 - 2e-18) - $load * 1e-12 * 1.44) * 1e12) < 1e-9}] \
        [lindex [dict get $tables cell_rise] 4 4]
} -result {1 1 0.01}

test negative-delay {a delay of zero or less stops} -body {
    set results {}
    foreach i {0 1 2 3 4} {
        foreach j {0 1 2 3 4} {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                dict set results $name.$i.$j 1e-11
            }
            foreach name {q_rise q_fall l_rise l_fall window} {
                dict set results $name.$i.$j 0
            }
        }
    }
    dict set results cell_fall.2.3 -1e-12
    ::comb::arc_tables INV_X2 typ $results
} -returnCodes error -match glob -result "char: INV_X2 cell_fall at 2.3 is *"

test area-lef {area from the LEF SIZE} -body {
    ::liberty::area [file join $root tests cases pins track2.lef] CASE_X1
} -result 4.8384

test area-missing {a macro with no SIZE stops} -body {
    ::liberty::area [file join $root tests cases pins no_size.lef] CASE_X1
} -returnCodes error -match glob -result "char: * has no SIZE for CASE_X1"

test verilog-function {Liberty functions become Verilog expressions} -body {
    list [::verilog::expression !A] [::verilog::expression {(A*B)+!C}]
} -result [list ~A {(A&B)|~C}]

test cli-corner {a corner not in the table stops and writes nothing} -body {
    set out [makeDirectory corner_out]
    set result [char -out $out -corners {typ fast} INV_X2]
    list {*}$result [glob -nocomplain -directory $out *]
} -match glob -result {1 {char: unknown corner 'fast' *} {}}

test cli-nokit {a PDK_ROOT without the kit stops} -body {
    set kit [makeDirectory nokit]
    char -kit $kit -out [makeDirectory nokit_out] INV_X2
} -result [list 1 "char: PDK_ROOT [file join [temporaryDirectory] nokit] holds no ihp-sg13g2 kit"]

test cli-cell {an unknown cell stops} -body {
    char -out [makeDirectory cell_out] FOO_X1
} -result {1 {irloop: unknown cell 'FOO_X1'}}

test cli-netlist {a missing netlist stops and leaves the good Liberty} -body {
    set out [makeDirectory netlist_out]
    file mkdir $out/lef $out/lib
    file copy [file join $root lef irpulse.lef] $out/lef/
    set good [makeFile "library (x) {}" irpulse_typ_1p20V_25C.lib $out/lib]
    set result [char -out $out INV_X2]
    set handle [open $good r]
    set kept [read $handle]
    close $handle
    list {*}$result $kept
} -match glob -result {1 {char: no netlist for INV_X2 (*); run signoff extract first} {library (x) {}
}}

cleanupTests
