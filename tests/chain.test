package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop

proc slurp {file} {
    set handle [open $file rb]
    set text [read $handle]
    close $handle
    return $text
}

# the short loop run through the user's command line: three candidates of
# TGPL_X1 at typ (the start and the first two of its family), each drawn,
# checked, extracted and measured
set into [makeDirectory chain]
file delete -force $into
file mkdir $into
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set command "irloop::run -cell TGPL_X1 -load 16 -metric ED3 -corners typ -iter 1 -candidates 3 -jobs $jobs -into $into"
set kit $env(PDK_ROOT)
set status [catch {exec magic -dnull -noconsole -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    [file join $root loop.tcl] << $command\n 2>@1} output]
set progress [lsearch -all -inline -regexp [split $output \n] {^irloop: TGPL_X1 ((start|family|search) iteration|sized|stops)}]
puts [join $progress \n]

proc history_rows {} {
    set lines [split [string trim [slurp [file join $::into irloop TGPL_X1 history.tsv]]] \n]
    set names [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row [dict create]
        foreach name $names value [split $line \t] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

test chain-runs {the run ends with its record written} -body {
    list $status [file exists [file join $into cells TGPL_X1 TGPL_X1.sizes.tcl]]
} -result {0 1}

test chain-history {history.tsv holds the start and two family members, each with its metric and the wiring of X, CP and CPN} -body {
    lmap row [history_rows] {
        list [dict get $row phase] [dict get $row candidate] [string is double -strict [dict get $row metric]] \
            [expr {[dict get $row seconds] > 0}] \
            [expr {[dict get $row wire_fF@X] > 0 && [dict get $row wire_fF@CP] > 0 && [dict get $row wire_fF@CPN] > 0}]
    }
} -result {{start i00c00 1 1 1} {family i00c01 1 1 1} {family i00c02 1 1 1}}

test chain-progress {one progress line per candidate} -body {
    llength [lsearch -all $progress {irloop: TGPL_X1 * iteration *}]
} -result 3

test chain-folders {each candidate has its own folder with its layout and extracted netlist} -body {
    lmap id {i00c00 i00c01 i00c02} {
        expr {[file exists [file join $into irloop TGPL_X1 $id TGPL_X1.mag]]
            && [file exists [file join $into irloop TGPL_X1 $id TGPL_X1.spice]]}
    }
} -result {1 1 1}

# the loop's own extraction against the stored start figures, measured on
# the netlist of signoff extract: a missing wire or bulk tie moves the
# least D-Q by several per cent
test chain-second-extraction {the start's least D-Q, energy and hold lie within 1 % of the stored start figures} -body {
    set start [lindex [history_rows] 0]
    set stored [dict get [::irloop::record::read TGPL_X1] start_figures typ]
    set energy [dict get [dict create {*}[dict get $stored energy_fJ]] 25]
    lmap {ours theirs} [list [dict get $start dq_min_ps@typ] [dict get $stored dq_min_ps] \
        [dict get $start energy25_fJ@typ] $energy [dict get $start hold_ps@typ] [dict get $stored hold_ps]] {
        expr {abs($ours - $theirs) <= 0.01 * abs($theirs)}
    }
} -result {1 1 1}

cleanupTests
