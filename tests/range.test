package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
set cases [file join $root tests cases range]

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# a record data file: comment lines dropped, the rest a dict
proc data {file} {
    set body {}
    foreach line [split [slurp $file] \n] {
        if {![string match "#*" [string trimleft $line]]} {
            append body $line \n
        }
    }
    return $body
}

proc bounds {cell load} {
    set declared [::irloop::range::declared $cell $load]
    set result {}
    dict for {group info} [dict get $declared groups] {
        lappend result $group [format "%.3f %.3f" [dict get $info least] [dict get $info most]]
    }
    return $result
}

# W2 = (3 load n / 5)^1/2 units, from (A.3) with the load as a width
test range-bounds-16 {TGPL_X1 at 16 loads: W2 = (48 / 5)^1/2 = 3.098, so the output stage runs 1.549 to 9.295} -body {
    bounds TGPL_X1 16
} -result {input {1.000 4.000} output {1.549 9.295} gate {1.000 6.000} delay {1.000 3.000} window {0.130 0.300}}

test range-bounds-64 {TGPL_X1 at 64 loads: W2 = (192 / 5)^1/2 = 6.197} -body {
    dict get [bounds TGPL_X1 64] output
} -result {3.098 18.590}

test range-bounds-x4 {TGPL_X4 at 64 loads: the input stage 4 to 16, W2 = (768 / 5)^1/2 = 12.394, the gate 4 to 24} -body {
    set bounds [bounds TGPL_X4 64]
    list [dict get $bounds input] [dict get $bounds output] [dict get $bounds gate]
} -result {{4.000 16.000} {6.197 37.181} {4.000 24.000}}

test range-committed {the committed TGPL_X1 lies inside its range} -body {
    dict size [dict get [::irloop::range::check TGPL_X1 [::irloop::record::read TGPL_X1]] groups]
} -result 5

test range-keeper {the keeper is fixed at the least width} -body {
    dict get [::irloop::range::declared TGPL_X1 16] fixed
} -result {M7 {w 0.15 nf 1} M8 {w 0.15 nf 1} M9 {w 0.15 nf 1} M10 {w 0.15 nf 1} M11 {w 0.15 nf 1} M12 {w 0.15 nf 1}}

# each case: the start of its cell at its load with some devices changed
dict for {name case} [data [file join $cases bounds.tcl]] {
    set cell [dict get $case cell]
    set load [dict get $case load]
    set devices [dict merge [::irloop::range::sizes $cell $load {}] [dict get $case devices]]
    set record [dict create cell $cell topology tgpl start [dict create load $load] devices $devices]
    if {[dict get $case refused] eq ""} {
        test range-$name "$name: the record is accepted" -body {
            dict exists [::irloop::range::check $cell $record] groups
        } -result 1
    } else {
        test range-$name "$name: the record is refused with one line" -body {
            ::irloop::range::check $cell $record
        } -returnCodes error -result [dict get $case refused]
    }
}

test range-no-load {a latch record without a design load is refused} -body {
    ::irloop::range::check TGPL_X1 [dict create cell TGPL_X1 topology tgpl \
        devices [dict get [::irloop::record::read TGPL_X1] devices]]
} -returnCodes error -result {irloop: TGPL_X1 needs a design load for its drawing range, not ''}

test range-no-drive {a drive that the topology does not declare is refused} -body {
    ::irloop::range::declared TGPL_X2 32
} -returnCodes error -result {irloop: topology tgpl declares no drawing range for drive X2}

test range-no-range {a topology that declares no range is refused} -setup {
    namespace eval ::irloop::topology::norange {
        proc names {} {return {MN}}
    }
    dict set ::irloop::topology::prefixes NORANGE_ norange
} -body {
    ::irloop::range::declared NORANGE_X1 16
} -cleanup {
    dict unset ::irloop::topology::prefixes NORANGE_
    namespace delete ::irloop::topology::norange
} -returnCodes error -result {irloop: topology norange declares no drawing range}

test range-double {a device in two groups of a declared range is refused} -setup {
    namespace eval ::irloop::topology::twice {
        proc names {} {return {MN MP}}
        proc range {drive load} {
            return {groups {one {devices {MN 1} least 1 most 2} two {devices {MN 1 MP 2} least 1 most 2}} fixed {}}
        }
    }
    dict set ::irloop::topology::prefixes TWICE_ twice
} -body {
    ::irloop::range::declared TWICE_X1 16
} -cleanup {
    dict unset ::irloop::topology::prefixes TWICE_
    namespace delete ::irloop::topology::twice
} -returnCodes error -result {irloop: topology twice puts the width of MN in 2 groups of its range}

test range-inv {INV_X2 lies inside its range, and a wider finger than the row takes is refused} -body {
    ::irloop::range::check INV_X2 [::irloop::record::read INV_X2]
    ::irloop::range::check INV_X2 {cell INV_X2 topology inv devices {MN {w 0.92 nf 2} MP {w 1.12 nf 2}}}
} -returnCodes error -result {irloop: group nmos of INV_X2 lies above its greatest, 6.07 units (MN 0.91 um)}

test range-tap {TAP and the fillers have nothing to range over} -body {
    ::irloop::range::check TAP [::irloop::record::read TAP]
    ::irloop::range::check FILL_X4 [::irloop::record::read FILL_X4]
} -result {groups {} fixed {}}

# the ladder: the start times 1.25^k to both bounds, bounds included
test range-rungs {the input stage of TGPL_X1 climbs 1.25^k from its least to 4} -body {
    lmap {step value} [::irloop::range::rungs {least 1 most 4} 1] {format %s=%.3f $step $value}
} -result {U1=1.250 U2=1.562 U3=1.953 U4=2.441 U5=3.052 U6=3.815 MAX=4.000}

test range-rungs-both {a group inside its bounds climbs both ways} -body {
    lmap {step value} [::irloop::range::rungs {least 0.13 most 0.30} 0.24] {format %s=%.3f $step $value}
} -result {MAX=0.300 D1=0.192 D2=0.154 MIN=0.130}

test range-vectors-16 {the list of TGPL_X1 at 16 loads: the start, five ladders, the family and both corners of the box} -body {
    set names [dict keys [::irloop::range::vectors TGPL_X1 16]]
    list [llength $names] [lindex $names 0] [lrange $names end-1 end]
} -result {43 TGPL_X1_L16_START {TGPL_X1_L16_ALL_MAX TGPL_X1_L16_ALL_MIN}}

# 3.098 x 1.25 = 3.873 units: M6 0.58 um in two fingers of 0.29, M5 1.16 um in
# two of 0.58
test range-vector-width {a rung's widths are rounded per finger and split at the widest finger} -body {
    set sizes [dict get [::irloop::range::vectors TGPL_X1 16] TGPL_X1_L16_OUTPUT_U1]
    list [dict get $sizes M6] [dict get $sizes M5] [dict get $sizes M2]
} -result {{w 0.29 nf 2} {w 0.58 nf 2} {w 0.15 nf 1}}

# 3.815 units: M2 0.57 um, M1 1.14 um as 2 x 0.57; W2 = (48 x 3.815 / 5)^1/2
# = 6.052 units, M6 0.91 um and M5 1.82 um as 2 x 0.91
test range-family-16 {the family of TGPL_X1 at 16 loads: eight members from 1 to 4 units, W2 from (A.3)} -body {
    set family [::irloop::range::family TGPL_X1 16]
    set sizes [dict get [::irloop::range::vectors TGPL_X1 16] TGPL_X1_L16_FAMILY_U6]
    list [dict get $family steps] [format %.3f [dict get [lindex [dict get $family members] 6] output]] \
        [dict get $sizes M1] [dict get $sizes M5] [dict get $sizes M24]
} -result {{START U1 U2 U3 U4 U5 U6 MAX} 6.052 {w 0.57 nf 2} {w 0.91 nf 2} {w 0.30 nf 1}}

test range-family-cp3l {the family of CP3L_X1 at 16 loads runs from 1 to 2.5 units with W2 from the rise path} -body {
    set family [::irloop::range::family CP3L_X1 16]
    list [dict get $family steps] [lmap member [dict get $family members] {format %.3f [dict get $member output]}]
} -result {{START U1 U2 U3 U4 MAX} {4.623 5.223 5.893 6.644 7.483 7.578}}

# PGEN_X2 declares no family: the start, five ladders and both corners;
# the output stage runs from 4 to 16 units, 8 x 1.25^3 = 15.625 the last rung
test range-vectors-pgen {the list of PGEN_X2 at 32 loads has no family} -body {
    set names [dict keys [::irloop::range::vectors PGEN_X2 32]]
    list [llength $names] [lindex $names 0] [lrange $names end-1 end] \
        [llength [lsearch -all $names *FAMILY*]] [lsearch -all -inline $names PGEN_X2_L32_OUTPUT_*]
} -result {31 PGEN_X2_L32_START {PGEN_X2_L32_ALL_MAX PGEN_X2_L32_ALL_MIN} 0 {PGEN_X2_L32_OUTPUT_U1 PGEN_X2_L32_OUTPUT_U2 PGEN_X2_L32_OUTPUT_U3 PGEN_X2_L32_OUTPUT_MAX PGEN_X2_L32_OUTPUT_D1 PGEN_X2_L32_OUTPUT_D2 PGEN_X2_L32_OUTPUT_D3 PGEN_X2_L32_OUTPUT_MIN}}

test range-family-pgen {PGEN_X2 gives no logical-effort family} -body {
    ::irloop::range::family PGEN_X2 32
} -returnCodes error -result {irloop: topology pgen gives no logical-effort family: its drawing range names no input group}

test range-vectors-inside {every vector of the list lies inside its own range} -body {
    set outside {}
    foreach {cell topology load} {TGPL_X1 tgpl 16 TGPL_X1 tgpl 64 PGEN_X2 pgen 32} {
        foreach {name sizes} [::irloop::range::vectors $cell $load] {
            set record [dict create cell $cell topology $topology start [dict create load $load] devices $sizes]
            if {[catch {::irloop::range::check $cell $record} message]} {
                lappend outside "$name: $message"
            }
        }
    }
    set outside
} -result {}

test range-cases-inside {every listed case lies inside its range} -body {
    set outside {}
    foreach file [glob -directory [file join $cases list] *.sizes.tcl] {
        set name [file rootname [file rootname [file tail $file]]]
        if {[catch {::irloop::range::check $name [::irloop::record::read $name $file]} message]} {
            lappend outside $message
        }
    }
    set outside
} -result {}

test range-unknown-group {a vector of a group the range lacks stops} -body {
    ::irloop::range::sizes TGPL_X1 16 {keeper 2}
} -returnCodes error -result {irloop: tgpl has no group keeper in its drawing range}

# the configuration of the list is the one its generator writes
test range-toml {signoff/range.toml is what tech/range_list.tcl writes} -body {
    expr {[exec [info nameofexecutable] [file join $root tech range_list.tcl] toml] eq [string trimright [slurp [file join $root signoff range.toml]] \n]}
} -result 1

test range-toml-cases {the listed cases stand in the configuration} -body {
    set text [slurp [file join $root signoff range.toml]]
    lmap name {TGPL_X1_L16_INPUT_2X TGPL_X1_L16_INPUT_3X TGPL_X1_L64_X4_START} {string match "*\"$name\"*" $text}
} -result {1 1 1}

test range-list-usage {the list generator without a folder stops} -body {
    catch {exec [info nameofexecutable] [file join $root tech range_list.tcl] records} message
    set message
} -result {usage: tclsh tech/range_list.tcl records DIR ?JOBS?}

test range-list-jobs {a job count of zero stops} -body {
    catch {exec [info nameofexecutable] [file join $root tech range_list.tcl] records [makeDirectory list] 0} message
    set message
} -result {range: JOBS must be a count above zero, not '0'}

test range-list-records {the records are written, one emit script a job} -body {
    set dir [makeDirectory list]
    exec [info nameofexecutable] [file join $root tech range_list.tcl] records $dir 2
    list [llength [glob -directory [file join $dir records] *.sizes.tcl]] [llength [glob -directory $dir emit*.tcl]]
} -result {160 2}

test range-draw {a draw writes its records inside the range and its own configuration, the same for one seed} -body {
    set dir [makeDirectory draw]
    exec [info nameofexecutable] [file join $root tech range_list.tcl] draw $dir 7 3
    set outside {}
    set names {}
    foreach file [lsort [glob -directory [file join $dir records] *.sizes.tcl]] {
        set name [file rootname [file rootname [file tail $file]]]
        lappend names [regsub {_L(16|32|64)_} $name _L_]
        if {[catch {::irloop::range::check $name [::irloop::record::read $name $file]} message]} {
            lappend outside $message
        }
    }
    set first [slurp [file join $dir draw.toml]]
    exec [info nameofexecutable] [file join $root tech range_list.tcl] draw $dir 7 3
    list $names $outside [expr {$first eq [slurp [file join $dir draw.toml]]}] [string match "*name = \"draw\"*" $first]
} -result {{PGEN_X2_L_DRAW01 PGEN_X2_L_DRAW02 PGEN_X2_L_DRAW03} {} 1 1}

test range-draw-bad {a draw of no vectors stops} -body {
    catch {exec [info nameofexecutable] [file join $root tech range_list.tcl] draw [makeDirectory draw] 7 0} message
    set message
} -result {range: SEED and COUNT must be whole numbers, COUNT above zero}

test range-list-join-empty {joining a folder with no emitted part stops} -body {
    catch {exec [info nameofexecutable] [file join $root tech range_list.tcl] join [makeDirectory empty]} message
    set message
} -match glob -result {range: no emitted part under *}

# drawn: a vector whose gate group splits into three equal devices, which
# Magic once refused to place on one another, the greatest of the list and
# the listed cases; every finger of the record is drawn (the kit's deck and
# LVS judge them in signoff run signoff/range.toml)
proc fingers {mag kind} {
    set count 0
    set layer {}
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer eq $kind && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

set drawn [makeDirectory drawn]
file delete -force $drawn
file mkdir $drawn
set script {}
set expected {}
set vectors [::irloop::range::vectors TGPL_X1 16]
foreach name {TGPL_X1_L16_GATE_MAX TGPL_X1_L16_ALL_MAX} {
    set file [file join $drawn $name.sizes.tcl]
    ::irloop::write_file $file [::irloop::range::record $name TGPL_X1 16 [dict get $vectors $name]]
    lappend expected $name $file
}
foreach file [lsort [glob -directory [file join $cases list] *.sizes.tcl]] {
    lappend expected [file rootname [file rootname [file tail $file]]] $file
}
foreach {name file} $expected {
    append script "irloop::emit $name -into $drawn -record $file\n"
}

# with one arrangement allowed, a vector that needs a chain reversed is
# refused with the router's first failure and the count
set bounded [file join $drawn bounded]
append script "set ::irloop::channel::arrangements_most 1\n"
append script "catch {irloop::emit TGPL_X1_L16_INPUT_3X -into $bounded -record [file join $cases list TGPL_X1_L16_INPUT_3X.sizes.tcl]} message\n"
append script "puts \"bounded: \$message\"\n"
set runner [makeFile $script drawn.tcl]
set status [catch {exec env IRLOOP_SCRIPT=$runner magic -dnull -noconsole \
    -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc [file join $root loop.tcl] 2>@1} output]

foreach {name file} $expected {
    test range-drawn-$name "$name is drawn with every finger" -body {
        set devices [dict get [::irloop::record::read $name $file] devices]
        set want {nmos 0 pmos 0}
        foreach {device kind} {M1 pmos M2 nmos M3 nmos M4 pmos M5 pmos M6 nmos M7 pmos M8 pmos M9 nmos M10 nmos
                M11 pmos M12 nmos M13 pmos M14 nmos M15 pmos M16 nmos M17 pmos M18 nmos M19 pmos M20 pmos
                M21 nmos M22 nmos M23 pmos M24 nmos} {
            dict incr want $kind [dict get $devices $device nf]
        }
        set mag [file join $drawn cells $name $name.mag]
        set found [list [fingers $mag nmos] [fingers $mag pmos]]
        list $status [expr {$found eq [list [dict get $want nmos] [dict get $want pmos]]}] $found
    } -match glob -result {0 1 *}
}

test range-arrangements-bounded {the arrangements tried are bounded by count} -body {
    list [regexp -line {^bounded: (.*)$} $output -> message] $message [file exists [file join $bounded cells]]
} -result {1 {irloop: TGPL_X1_L16_INPUT_3X: the channel's risers cross in a loop through X, and no dogleg route was found, nor in any of 1 arrangements of its chains} 0}

cleanupTests
