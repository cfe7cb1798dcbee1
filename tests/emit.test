package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop

# runs irloop's command line with SCRIPT; returns {exit stderr}
proc irloop {script args} {
    set home $::root
    set kit $::env(PDK_ROOT)
    foreach {key value} $args {
        switch -- $key {
            -home { set home $value }
            -kit  { set kit $value }
        }
    }
    set file [makeFile $script script.tcl]
    set command [list env PDK_ROOT=$kit IRLOOP_SCRIPT=$file magic -dnull -noconsole \
        -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc [file join $home loop.tcl]]
    set errors [makeFile {} errors.txt]
    set status [catch {exec {*}$command > /dev/null 2> $errors}]
    set handle [open $errors r]
    set text [string trim [read $handle]]
    close $handle
    return [list $status $text]
}

proc slurp {file} {
    set handle [open $file rb]
    set text [read $handle]
    close $handle
    return $text
}

# every view under DIR with its contents; the GDS carries Magic's write
# time and is never committed, so it is left out
proc snapshot {dir} {
    set files {}
    foreach file [lsort [exec find $dir -type f -not -name *.gds]] {
        lappend files [string range $file [string length $dir] end] [slurp $file]
    }
    return $files
}

# a copy of the parts irloop reads, for records the tests spoil
proc copy_project {} {
    set copy [makeDirectory project]
    file delete -force $copy
    file mkdir $copy
    foreach part {irloop tech cells loop.tcl} {
        file copy [file join $::root $part] $copy
    }
    return $copy
}

set first [makeDirectory first]
set second [makeDirectory second]

test emit-inv {INV_X2 emits its views} -body {
    irloop "irloop::emit INV_X2 -into $first"
} -result {0 {}}

test emit-twice-runs {two runs give byte-equal views} -body {
    irloop "irloop::emit INV_X2 -into $second"
    expr {[snapshot $first] eq [snapshot $second]}
} -result 1

test emit-twice-session {two emits in one session give byte-equal views} -body {
    set third [makeDirectory third]
    irloop "irloop::emit INV_X2 -into $third\nirloop::emit INV_X2 -into $third"
    expr {[snapshot $first] eq [snapshot $third]}
} -result 1

test emit-committed {the emitted .mag and CDL are the committed ones} -body {
    list [expr {[slurp $first/cells/INV_X2/INV_X2.mag] eq [slurp $root/cells/INV_X2/INV_X2.mag]}] \
        [expr {[slurp $first/cells/INV_X2/INV_X2.cdl] eq [slurp $root/cells/INV_X2/INV_X2.cdl]}]
} -result {1 1}

test emit-timestamp {the .mag carries the fixed timestamp} -body {
    regexp -all -inline -line {^timestamp .*$} [slurp $first/cells/INV_X2/INV_X2.mag]
} -result {{timestamp 1}}

test emit-unknown {an unknown cell stops with one line and writes nothing} -body {
    set out [makeDirectory unknown]
    list {*}[irloop "irloop::emit FOO_X1 -into $out"] [snapshot $out]
} -result {1 {irloop: unknown cell 'FOO_X1'} {}}

test emit-missing {a missing record stops and leaves the good views} -body {
    set before [snapshot $first]
    set result [irloop "irloop::emit INV_X9 -into $first"]
    list [lindex $result 0] [string match "irloop: no sizes record for INV_X9 *" [lindex $result 1]] \
        [expr {[snapshot $first] eq $before}]
} -result {1 1 1}

test emit-garbled {a garbled record stops and leaves the good views} -body {
    set copy [copy_project]
    set handle [open $copy/cells/INV_X2/INV_X2.sizes.tcl a]
    puts $handle "devices \{MN \{w 0.74"
    close $handle
    set before [snapshot $first]
    set result [irloop "irloop::emit INV_X2 -into $first" -home $copy]
    list {*}$result [expr {[snapshot $first] eq $before}]
} -match glob -result {1 {irloop: sizes record of INV_X2 is not a dict *} 1}

test emit-too-wide {a record wider than the range stops before drawing and leaves the good views} -body {
    set copy [copy_project]
    set handle [open $copy/cells/INV_X2/INV_X2.sizes.tcl w]
    puts $handle "cell INV_X2\ntopology inv\ndevices {MN {w 2.0 nf 2} MP {w 1.12 nf 2}}"
    close $handle
    set before [snapshot $first]
    set result [irloop "irloop::emit INV_X2 -into $first" -home $copy]
    list {*}$result [expr {[snapshot $first] eq $before}] [file exists $first/.stage]
} -result {1 {irloop: group nmos of INV_X2 lies above its greatest, 6.07 units (MN 0.91 um)} 1 0}

test emit-half-way {a draw that fails half way leaves the good views} -body {
    set before [snapshot $first]
    set result [irloop "load INV_X2_draw -silent\nirloop::emit INV_X2 -into $first"]
    list {*}$result [expr {[snapshot $first] eq $before}] [file exists $first/.stage]
} -result {1 {irloop: cell INV_X2_draw is already in memory} 1 0}

test emit-nokit {a PDK_ROOT without the kit stops with one line} -body {
    set kit [makeDirectory nokit]
    set out [makeDirectory nokit_out]
    list {*}[irloop "irloop::emit INV_X2 -into $out" -kit $kit] [snapshot $out]
} -result [list 1 "irloop: PDK_ROOT [file join [temporaryDirectory] nokit] holds no ihp-sg13g2 kit" {}]

test emit-globals {a command may set the names the reader uses} -body {
    set out [makeDirectory globals]
    irloop "set handle stdin\nset command {}\nset line x\nirloop::emit TAP -into $out"
} -result {0 {}}

test emit-option {an unknown option stops} -body {
    irloop "irloop::emit INV_X2 -to $first"
} -result {1 {irloop: emit: unknown option -to}}

test emit-tap {TAP emits as a well tap} -body {
    set out [makeDirectory tap]
    irloop "irloop::emit TAP -into $out"
    regexp {MACRO TAP\s+CLASS CORE WELLTAP ;} [slurp $out/lef/irpulse.lef]
} -result 1

set latch [makeDirectory latch]

test emit-tgpl {TGPL_X1 emits the committed views, with its probed nets labelled} -body {
    set result [irloop "irloop::emit TGPL_X1 -into $latch"]
    set mag [slurp $latch/cells/TGPL_X1/TGPL_X1.mag]
    set labels [lsort [lmap {- name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $mag] {set name}]]
    list {*}$result [expr {$mag eq [slurp $root/cells/TGPL_X1/TGPL_X1.mag]}] \
        [expr {[slurp $latch/cells/TGPL_X1/TGPL_X1.cdl] eq [slurp $root/cells/TGPL_X1/TGPL_X1.cdl]}] $labels
} -result {0 {} 1 1 {CK CP CPN D Q VDD VSS X}}

# a record spoiled in a copy of the project
proc spoiled {cell text} {
    set copy [copy_project]
    set handle [open $copy/cells/$cell/$cell.sizes.tcl w]
    puts $handle $text
    close $handle
    set out [makeDirectory spoiled]
    file delete -force $out
    file mkdir $out
    list {*}[irloop "irloop::emit $cell -into $out" -home $copy] [snapshot $out]
}

set tgpl_devices [dict get [::irloop::record::read TGPL_X1 $root/cells/TGPL_X1/TGPL_X1.sizes.tcl] devices]

# the user's own command line prints the stored figures of both corners
test emit-report {irloop::report TGPL_X1 through loop.tcl prints the table and writes it} -body {
    set command [list env IRLOOP_SCRIPT=[makeFile "irloop::report TGPL_X1" report.tcl] magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc [file join $root loop.tcl]]
    set output [exec {*}$command 2> /dev/null]
    set lines [lsearch -all -inline -regexp [split $output \n] {^\s+(figure |minimum D-Q, the worse|highest toggle rate|energy per cycle, 25 % activity|corner |typ  )}]
    set written [file join $root build irloop TGPL_X1 report.txt]
    list [lmap line $lines {regexp -all -inline {\S+} $line}] [string match "*irloop: wrote $written*" $output]
} -match glob -result {{{figure unit typ start typ slow start slow} {minimum D-Q, the worse ps * * * *} {energy per cycle, 25 % activity fJ * * * *} {highest toggle rate GHz - - * *} {corner start sized gain} {typ * * * %}} 1}

test emit-tgpl-narrow {a latch device under the kit's least width stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgpl\ndevices {[dict replace $tgpl_devices M6 {w 0.10 nf 1}]}"
} -result {1 {irloop: device M6 of TGPL_X1 is 0.10 um wide, under the kit's 0.15 um} {}}

test emit-tgpl-topology {a record naming a topology that does not exist stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgplx\ndevices {$tgpl_devices}"
} -result {1 {irloop: sizes record of TGPL_X1 names topology tgplx} {}}

test emit-tgpl-load {a record started from no load stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgpl\nstart {load 0 corner typ}\ndevices {$tgpl_devices}"
} -result {1 {irloop: sizes record of TGPL_X1 starts from a load of '0' minimum inverters} {}}

test emit-tgpl-missing {a record without one of the devices stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgpl\ndevices {[dict remove $tgpl_devices M12]}"
} -result {1 {irloop: sizes of TGPL_X1 have no M12} {}}

# the drawing range: 9.30 units of 0.15 um is the greatest output stage at 16 loads
test emit-range-outside {a group outside its range stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgpl\nstart {load 16}\ndevices {[dict replace $tgpl_devices \
        M6 {w 0.47 nf 3} M5 {w 0.70 nf 4}]}"
} -result {1 {irloop: group output of TGPL_X1 lies above its greatest, 9.30 units (M6 1.39 um)} {}}

test emit-range-ratio {a group whose devices leave its ratios stops} -body {
    spoiled TGPL_X1 "cell TGPL_X1\ntopology tgpl\nstart {load 16}\ndevices {[dict replace $tgpl_devices M1 {w 0.32 nf 1}]}"
} -result {1 {irloop: group input of TGPL_X1 does not keep its ratios (M2 1, M1 2, M3 1, M4 1)} {}}

test emit-range-drive {a drive that its topology gives no range stops} -body {
    set copy [copy_project]
    file mkdir $copy/cells/TGPL_X2
    set handle [open $copy/cells/TGPL_X2/TGPL_X2.sizes.tcl w]
    puts $handle "cell TGPL_X2\ntopology tgpl\nstart {load 32}\ndevices {$tgpl_devices}"
    close $handle
    set out [makeDirectory drive]
    list {*}[irloop "irloop::emit TGPL_X2 -into $out" -home $copy] [snapshot $out]
} -result {1 {irloop: topology tgpl declares no drawing range for drive X2} {}}

test emit-range-none {a topology file that declares no range stops} -body {
    set copy [copy_project]
    set file $copy/irloop/topology/tgpl.tcl
    set text [slurp $file]
    if {![regsub {proc ::irloop::topology::tgpl::range \{drive load\} \{.*?\n\}\n} $text {} text]} {
        error "no range procedure in $file"
    }
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    set out [makeDirectory none]
    list {*}[irloop "irloop::emit TGPL_X1 -into $out" -home $copy] [snapshot $out]
} -result {1 {irloop: topology tgpl declares no drawing range} {}}

test emit-cp3l {CP3L_X1 emits the committed views, with its probed nets labelled} -body {
    set out [makeDirectory cp3l]
    set result [irloop "irloop::emit CP3L_X1 -into $out"]
    set mag [slurp $out/cells/CP3L_X1/CP3L_X1.mag]
    set labels [lsort [lmap {- name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $mag] {set name}]]
    list {*}$result [expr {$mag eq [slurp $root/cells/CP3L_X1/CP3L_X1.mag]}] \
        [expr {[slurp $out/cells/CP3L_X1/CP3L_X1.cdl] eq [slurp $root/cells/CP3L_X1/CP3L_X1.cdl]}] $labels
} -result {0 {} 1 1 {CK CPFN CPR D Q QD QND R S VDD VSS}}

set cp3l_devices [dict get [::irloop::record::read CP3L_X1 $root/cells/CP3L_X1/CP3L_X1.sizes.tcl] devices]

# 3 W2 = 13.87 units is the greatest output stage at 16 loads
foreach {name devices message} [list \
    no-m25  [dict remove $cp3l_devices M25] {irloop: sizes of CP3L_X1 have no M25} \
    no-m26  [dict remove $cp3l_devices M26] {irloop: sizes of CP3L_X1 have no M26} \
    narrow  [dict replace $cp3l_devices M7 {w 0.10 nf 1}] {irloop: device M7 of CP3L_X1 is 0.10 um wide, under the kit's 0.15 um} \
    outside [dict replace $cp3l_devices M7 {w 0.42 nf 5} M8 {w 0.84 nf 5}] \
        {irloop: group output of CP3L_X1 lies above its greatest, 13.87 units (M7 2.08 um)} \
] {
    test emit-cp3l-$name "emit refuses a CP3L_X1 record with $name and writes nothing" -body {
        spoiled CP3L_X1 "cell CP3L_X1\ntopology cp3l\nstart {load 16}\ndevices {$devices}"
    } -result [list 1 $message {}]
}

test emit-pgen {PGEN_X2 emits the committed views, with its pins and probed nets labelled} -body {
    set out [makeDirectory pgen]
    set result [irloop "irloop::emit PGEN_X2 -into $out"]
    set mag [slurp $out/cells/PGEN_X2/PGEN_X2.mag]
    set labels [lsort [lmap {- name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $mag] {set name}]]
    list {*}$result [expr {$mag eq [slurp $root/cells/PGEN_X2/PGEN_X2.mag]}] \
        [expr {[slurp $out/cells/PGEN_X2/PGEN_X2.cdl] eq [slurp $root/cells/PGEN_X2/PGEN_X2.cdl]}] $labels \
        [lindex [regexp -inline -line {^\.SUBCKT .*$} [slurp $out/cells/PGEN_X2/PGEN_X2.cdl]] 0]
} -result {0 {} 1 1 {CK CK3N CPFN CPR VDD VSS WD WN WP} {.SUBCKT PGEN_X2 CK CPR CPFN VDD VSS}}

set pgen_devices [dict get [::irloop::record::read PGEN_X2 $root/cells/PGEN_X2/PGEN_X2.sizes.tcl] devices]

# twice the start, 16 units, is the greatest output stage at 32 loads
foreach {name devices start message} [list \
    no-m17  [dict remove $pgen_devices M17] {load 32} {irloop: sizes of PGEN_X2 have no M17} \
    outside [dict replace $pgen_devices M16 {w 0.45 nf 6} M15 {w 0.90 nf 6} M18 {w 0.45 nf 6} M17 {w 0.90 nf 6}] {load 32} \
        {irloop: group output of PGEN_X2 lies above its greatest, 16.00 units (M16 2.40 um)} \
    window  [dict replace $pgen_devices M1 {w 0.30 nf 1 l 0.45}] {load 32} \
        {irloop: group window of PGEN_X2 does not keep one length on M1, M2, M3, M4, M5, M6} \
    load    $pgen_devices {load 0 corner typ} {irloop: sizes record of PGEN_X2 starts from a load of '0' minimum inverters} \
    negative $pgen_devices {load -32 corner typ} {irloop: sizes record of PGEN_X2 starts from a load of '-32' minimum inverters} \
] {
    test emit-pgen-$name "emit refuses a PGEN_X2 record with $name and writes nothing" -body {
        spoiled PGEN_X2 "cell PGEN_X2\ntopology pgen\nstart {$start}\ndevices {$devices}"
    } -result [list 1 $message {}]
}

test emit-record-option {a record named by -record is drawn, never measured} -body {
    set out [makeDirectory recorded]
    set file [makeFile "cell TGPL_X1_L16_INPUT_U1\ntopology tgpl\nstart {load 16}\ndevices {[dict replace $tgpl_devices \
        M1 {w 0.38 nf 1} M2 {w 0.19 nf 1} M3 {w 0.19 nf 1} M4 {w 0.19 nf 1}]}" input_u1.sizes.tcl]
    set result [irloop "irloop::emit TGPL_X1_L16_INPUT_U1 -into $out -record $file\nirloop::emit TGPL_X1_L16_INPUT_U1 -into $out -record $file -measure 1"]
    list {*}$result [file exists $out/cells/TGPL_X1_L16_INPUT_U1/TGPL_X1_L16_INPUT_U1.mag] \
        [string match "*\nM2 DN D VSS VSS sg13_lv_nmos m=1 w=0.190u *" [slurp $out/cells/TGPL_X1_L16_INPUT_U1/TGPL_X1_L16_INPUT_U1.cdl]]
} -result {1 {irloop: emit: a record named by -record is drawn only, never measured} 1 1}

# the start's figures in the record of a sized latch belong to the start's
# own layout, which the loop drew narrower than the sized cell
test emit-start-area {the start's stored area is that of the start drawn from its widths} -body {
    set out [makeDirectory start_area]
    set file [file join $out start.sizes.tcl]
    set result [irloop [string map [list @FILE@ $file @OUT@ $out] {
        set record [::irloop::record::read TGPL_X1]
        lassign [::irloop::effort::widths TGPL_X1 [dict get $record start load] [dict get $record start corner]] sizes
        set start [dict create cell TGPL_X1 topology tgpl start [dict get $record start] devices $sizes]
        ::irloop::write_file @FILE@ [::irloop::record::format_record $start "the start of TGPL_X1"]
        irloop::emit TGPL_X1 -into @OUT@ -record @FILE@
        ::irloop::write_file @OUT@/area.txt [::irloop::measure::area @OUT@/cells/TGPL_X1/TGPL_X1.mag]
    }]]
    set stored [dict get [::irloop::record::read TGPL_X1] start_figures]
    list {*}$result [string trim [slurp $out/area.txt]] [dict get $stored typ area_um2] [dict get $stored slow area_um2] \
        [dict get [::irloop::record::read TGPL_X1] figures typ area_um2]
} -result {0 {} 53.2224 53.2224 53.2224 65.3184}

cleanupTests
