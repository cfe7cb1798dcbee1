package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests block]
configure -tmpdir [file join $root build tests block]
set cases [file join $root tests cases block]
set built [file join $root build]

proc slurp {file} {
    set handle [open $file rb]
    set text [read $handle]
    close $handle
    return $text
}

# runs the block flow with ARGS from the project's root; returns {exit stderr}
# and keeps the standard output in output.txt
proc block {args} {
    set errors [makeFile {} errors.txt]
    set output [makeFile {} output.txt]
    set here [pwd]
    cd $::root
    set status [catch {
        exec tclsh [file join $::root block build.tcl] {*}$args > $output 2> $errors
    }]
    cd $here
    return [list $status [string trim [slurp $errors]]]
}

# a views folder that links to the built views, less the files named
proc views {name args} {
    set dir [makeDirectory $name]
    file delete -force $dir
    foreach part {lef lib gds} {
        file mkdir [file join $dir $part]
        foreach file [glob -directory [file join $::built $part] *] {
            set path [file join $part [file tail $file]]
            if {$path ni $args} {
                file link -symbolic [file join $dir $path] $file
            }
        }
    }
    return $dir
}

# runs the flow with a stand-in for OpenROAD that prints the log NAME;
# returns {exit stderr} and the router's line of the standard output
proc verdict {name} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::cases bin]:$saved
    set ::env(BLOCK_FAKE_LOG) [file join $::cases logs $name.txt]
    set result [block -out [makeDirectory verdict] [file join $::cases pair]]
    set ::env(PATH) $saved
    unset ::env(BLOCK_FAKE_LOG)
    set lines [split [slurp [file join [temporaryDirectory] output.txt]] \n]
    lappend result [lsearch -inline -glob $lines {block: detailed route*}]
}

# the database, DEF and GDS that a run wrote
proc placed {out} {
    lsort [glob -nocomplain -tails -directory $out *.odb *.def *.gds]
}

test block-pair {two inverters are placed, routed and streamed out} -body {
    set out [makeDirectory pair]
    set result [block -out $out [file join $cases pair]]
    set lines [split [slurp [file join [temporaryDirectory] output.txt]] \n]
    list {*}$result [placed $out] {*}[lrange $lines 0 2]
} -match glob -result {0 {} {pair.def pair.gds pair.odb} {block: pair is 21.12 x 15.12 um, 1 row of 40 sites} {block: cells FILL_X* INV_X2 2, TAP 1} {block: detailed route 0 violations, 0 warnings besides DRT-0349}}

test block-pair-again {a second run gives the same DEF and GDS} -body {
    set again [makeDirectory pair_again]
    block -out $again [file join $cases pair]
    set first [makeDirectory pair]
    list [expr {[slurp $first/pair.def] eq [slurp $again/pair.def]}] \
        [expr {[slurp $first/pair.gds] eq [slurp $again/pair.gds]}]
} -result {1 1}

test block-no-cell-lef {a missing cell LEF stops before OpenROAD starts} -body {
    set out [makeDirectory no_cell_lef]
    list {*}[block -views [views views_no_lef lef/irpulse.lef] -out $out [file join $cases pair]] \
        [glob -nocomplain -directory $out *]
} -result [list 1 "block: no cell LEF [file join [temporaryDirectory] views_no_lef lef irpulse.lef]" {}]

test block-no-liberty {a missing Liberty stops before OpenROAD starts} -body {
    set out [makeDirectory no_liberty]
    list {*}[block -views [views views_no_lib lib/irpulse_typ_1p20V_25C.lib] -out $out [file join $cases pair]] \
        [glob -nocomplain -directory $out *]
} -result [list 1 "block: no Liberty [file join [temporaryDirectory] views_no_lib lib irpulse_typ_1p20V_25C.lib]" {}]

test block-no-filler {a cell LEF without FILL_X1 stops before placing} -body {
    set dir [views views_no_filler lef/irpulse.lef]
    set text [slurp [file join $built lef irpulse.lef]]
    regsub {MACRO FILL_X1\n.*?END FILL_X1\n} $text {} text
    set handle [open [file join $dir lef irpulse.lef] w]
    puts -nonewline $handle $text
    close $handle
    set out [makeDirectory no_filler]
    list {*}[block -views $dir -out $out [file join $cases pair]] [placed $out]
} -result {1 {block: the cell LEF has no FILL_X1} {}}

test block-liberty-lacks-cell {a netlist cell missing from the Liberty stops before placing} -body {
    set dir [views views_lib_lacks lib/irpulse_typ_1p20V_25C.lib]
    set text [slurp [file join $built lib irpulse_typ_1p20V_25C.lib]]
    set handle [open [file join $dir lib irpulse_typ_1p20V_25C.lib] w]
    puts -nonewline $handle [string map {"cell (INV_X2)" "cell (INV_X9)"} $text]
    close $handle
    set out [makeDirectory lib_lacks]
    list {*}[block -views $dir -out $out [file join $cases pair]] [placed $out]
} -result {1 {block: the Liberty has no INV_X2 (instance u0)} {}}

test block-no-gds {a cell without GDS stops before placing} -body {
    set out [makeDirectory no_gds]
    list {*}[block -views [views views_no_gds gds/TAP.gds] -out $out [file join $cases pair]] [placed $out]
} -result [list 1 "block: no GDS for TAP in [file join [temporaryDirectory] views_no_gds gds]" {}]

test block-unknown-cell {a netlist cell that the library lacks stops before placing} -body {
    set out [makeDirectory unknown_cell]
    list {*}[block -out $out [file join $cases unknown_cell]] [placed $out]
} -result {1 {block: [ERROR ORD-2013] instance u1 LEF master NAND2_X1 not found.} {}}

test block-small-die {a die too small for the netlist stops before placing} -body {
    set out [makeDirectory small_die]
    list {*}[block -out $out [file join $cases small_die]] [placed $out]
} -match glob -result {1 {block: die too small: * um2 of cells in 96.8 um2 of rows, over the density 0.70} {}}

test block-no-netlist {a design folder without its netlist stops} -body {
    set design [makeDirectory empty_design]
    block -out [makeDirectory no_netlist] $design
} -result [list 1 "block: no netlist [file join [temporaryDirectory] empty_design empty_design.v]"]

test block-nokit {a PDK_ROOT without the kit stops} -body {
    set kit [makeDirectory nokit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kit
    set result [block -out [makeDirectory nokit_out] [file join $cases pair]]
    set ::env(PDK_ROOT) $saved
    set result
} -result [list 1 "block: PDK_ROOT [file join [temporaryDirectory] nokit] holds no ihp-sg13g2 kit"]

test block-violations {violations left by the router stop the flow} -body {
    verdict violations
} -match glob -result {1 {block: the detailed router left 3 violations; see *drc.rpt} {block: detailed route 3 violations, 0 warnings besides DRT-0349}}

test block-pin-access {a pin-access warning stops the flow} -body {
    verdict pin_access
} -result {1 {block: router warning: [WARNING DRT-0073] No access point for u0/A.} {block: detailed route 0 violations, 1 warning besides DRT-0349}}

test block-no-access-point {a pin without an access point stops the flow} -body {
    verdict no_access_point
} -result {1 {block: router warning: 2 pins without an access point} {block: detailed route 0 violations, 1 warning besides DRT-0349}}

test block-no-count {a log without the violation count stops the flow} -body {
    verdict no_count
} -match glob -result {1 {block: no violation count in *flow.log} {}}

test block-only-0349 {DRT-0349 alone passes the router's verdict} -body {
    verdict only_0349
} -match glob -result {1 {block: GDS not written: *} {block: detailed route 0 violations, 0 warnings besides DRT-0349}}

test block-option {an unknown option stops} -body {
    block -to x [file join $cases pair]
} -result {1 {block: unknown option -to}}

cleanupTests
