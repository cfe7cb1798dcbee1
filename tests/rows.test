package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
set kit $::env(PDK_ROOT)
set decks [file join $kit ihp-sg13g2 libs.tech klayout tech drc]

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# markers of a KLayout report as a sorted list of {rule count}
proc markers {report} {
    if {![file readable $report]} {
        return -code error "rows: no report $report"
    }
    set text [slurp $report]
    if {![regexp {<report-database>} $text] || ![regexp {<items>|<items/>} $text]} {
        return -code error "rows: $report is no KLayout report"
    }
    set counts [dict create]
    foreach {- rule} [regexp -all -inline {<item>\s*<tags\s*/>\s*<category>'?([^<']+)'?</category>} $text] {
        dict incr counts $rule
    }
    if {[regexp -all {<item>} $text] != [tcl::mathop::+ 0 {*}[dict values $counts]]} {
        return -code error "rows: $report holds items that could not be read"
    }
    return [lsort -index 0 [lmap rule [dict keys $counts] {list $rule [dict get $counts $rule]}]]
}

# the kit's main deck and its full rule set on one GDS, as the sign-off runs them
proc deck {gds top dir} {
    file mkdir $dir
    set found {}
    foreach {name script mode} [list main [file join $::decks ihp-sg13g2.drc] deep \
            extra [file join $::decks rule_decks sg13g2_maximal.drc] flat] {
        set report [file join $dir $name.lyrdb]
        file delete $report
        if {[catch {exec klayout -b -r $script -rd input=$gds -rd report=$report -rd topcell=$top \
                -rd threads=1 -rd run_mode=$mode -rd log=/dev/null > [file join $dir $name.out] 2>@1} message]} {
            return -code error "rows: the $name deck stopped: [lindex [split $message \n] 0]"
        }
        lappend found {*}[markers $report]
    }
    return $found
}

# inverter sizes at the corners of what the sizes record and the row accept
set variants {
    A {0.15 2 0.15 2}
    B {0.29 2 0.30 2}
    C {0.30 6 0.29 6}
    D {0.15 6 1.33 6}
    E {0.91 4 0.15 4}
    F {0.15 8 0.74 8}
    G {0.74 2 1.12 2}
}
set refused {
    H {0.92 2 1.12 2}
    I {0.74 2 1.34 2}
}

# TGPL_X1 with a three-finger output stage and delay inverters 2.8 times
# their start, the nearest vector inside its range to a random draw of its
# free widths (M5 3 x 0.88, M6 2 x 0.65), which the range now refuses; the
# poly risers of the long gates once left a Gat.b notch under their pads
set wide_latch {
    M5 {w 0.87 nf 3} M6 {w 0.43 nf 3}
    M13 {w 0.83 nf 1 l 0.24} M14 {w 0.42 nf 1 l 0.24} M15 {w 0.83 nf 1 l 0.24}
    M16 {w 0.42 nf 1 l 0.24} M17 {w 0.83 nf 1 l 0.24} M18 {w 0.42 nf 1 l 0.24}
}

set work [makeDirectory rows]
file delete -force $work
file mkdir $work
set project [file join $work project]
file mkdir $project
foreach part {irloop tech cells loop.tcl} {
    file copy [file join $root $part] $project
}
set script [file join $work emit.tcl]
set handle [open $script w]
puts $handle "foreach cell {TAP FILL_X1 FILL_X2 TGPL_X1} {irloop::emit \$cell -into [file join $work base]}"
foreach {name sizes} [concat $variants $refused] {
    lassign $sizes wn nn wp np
    puts $handle [list set record "cell INV_X2\ntopology inv\ndevices {MN {w $wn nf $nn} MP {w $wp nf $np}}\n"]
    puts $handle "set handle \[open [file join $project cells INV_X2 INV_X2.sizes.tcl] w\]"
    puts $handle "puts -nonewline \$handle \$record\nclose \$handle"
    puts $handle "if {\[catch {irloop::emit INV_X2 -into [file join $work $name]} message\]} {puts \"refused $name \$message\"}"
}
set record [dict merge [dict get [::irloop::record::read TGPL_X1] devices] $wide_latch]
puts $handle [list set record "cell TGPL_X1\ntopology tgpl\nstart {load 16}\ndevices {$record}\n"]
puts $handle "set handle \[open [file join $project cells TGPL_X1 TGPL_X1.sizes.tcl] w\]"
puts $handle "puts -nonewline \$handle \$record\nclose \$handle"
puts $handle "irloop::emit TGPL_X1 -into [file join $work wide_latch]"
close $handle
set status [catch {exec env IRLOOP_SCRIPT=$script magic -dnull -noconsole \
    -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc [file join $project loop.tcl] 2>@1} output]

test rows-emit {TAP, the fillers, TGPL_X1 and every variant are emitted} -body {
    set missing {}
    foreach name {base wide_latch} {
        if {![file exists [file join $work $name gds TGPL_X1.gds]]} {
            lappend missing TGPL_X1/$name
        }
    }
    foreach {name sizes} $variants {
        if {![file exists [file join $work $name gds INV_X2.gds]]} {
            lappend missing $name
        }
    }
    list $status $missing
} -result {0 {}}

foreach {name sizes} $refused {
    test rows-refused-$name "an inverter of [lrange $sizes 0 0] and [lrange $sizes 2 2] um is refused" -body {
        regexp "refused $name irloop: group (nmos|pmos) of INV_X2 lies above its greatest" $output
    } -result 1
}

foreach {name sizes} $variants {
    test rows-pins-$name "every signal pin of variant $name holds a Via1 pad" -body {
        exec [info nameofexecutable] [file join $root tech pincheck.tcl] [file join $work $name lef irpulse.lef]
    } -match glob -result "pass INV_X2/A: *\npass INV_X2/Y: *"
}

set gds [file join $work rows.gds]
set words [list [file join $work base gds TAP.gds] [file join $work base gds FILL_X1.gds] \
    [file join $work base gds FILL_X2.gds]]
foreach {name sizes} $variants {
    lappend words INV_$name=[file join $work $name gds INV_X2.gds]
}
lappend words TGPL_X1=[file join $work base gds TGPL_X1.gds] \
    TGPL_WIDE=[file join $work wide_latch gds TGPL_X1.gds]

test rows-build {the rows are built} -body {
    exec $::env(PYTHON_EXE) [file join $root tests rows.py] $gds {*}$words
    file exists $gds
} -result 1

test rows-clean {every variant and TGPL_X1 are clean at both row ends, abutted and under a flipped row} -body {
    deck $gds ROWS [file join $work deck]
} -result {}

# the deck and the report reader must see a fault: P+ Activ 0.30 um inside
# the edge of its NWell, as the first INV_X2 had
test rows-fault-seen {P+ Activ 0.30 um from an NWell edge gives NW.c} -body {
    set fault [file join $work fault.gds]
    exec $::env(PYTHON_EXE) -c [string map [list @OUT@ $fault] {
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("FAULT")
for layer, box in (((31, 0), (0, 0, 2.0, 2.0)), ((1, 0), (0.30, 0.60, 1.30, 1.40)), ((14, 0), (0.0, 0.42, 1.48, 1.58))):
    top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
layout.write("@OUT@")
}]
    set rules {}
    foreach marker [deck $fault FAULT [file join $work fault]] {
        lappend rules [lindex $marker 0]
    }
    expr {"NW.c" in $rules}
} -result 1

test rows-missing-gds {a missing cell GDS stops the row builder} -body {
    catch {exec $::env(PYTHON_EXE) [file join $root tests rows.py] [file join $work none.gds] \
        [file join $work base gds TAP.gds] [file join $work base gds FILL_X1.gds] \
        [file join $work base gds FILL_X2.gds] INV_Z=[file join $work nowhere.gds]} message
    lindex [split $message \n] 0
} -match glob -result "rows: cannot read *nowhere.gds*"

test rows-no-cell {a row builder given no cell stops} -body {
    catch {exec $::env(PYTHON_EXE) [file join $root tests rows.py] [file join $work none.gds] \
        [file join $work base gds TAP.gds] [file join $work base gds FILL_X1.gds] \
        [file join $work base gds FILL_X2.gds]} message
    set message
} -result "rows: no cell to place"

test rows-report-missing {a missing report stops} -body {
    markers [file join $work no.lyrdb]
} -returnCodes error -match glob -result "rows: no report *"

test rows-report-garbled {a report that is no KLayout report stops} -body {
    markers [makeFile "<xml>\n<items>\n" garbled.lyrdb]
} -returnCodes error -match glob -result "rows: * is no KLayout report"

test rows-report-unread {an item without a category stops} -body {
    markers [makeFile "<report-database>\n<items>\n <item>\n  <tags/>\n  <cell>X</cell>\n </item>\n</items>\n</report-database>\n" unread.lyrdb]
} -returnCodes error -match glob -result "rows: * holds items that could not be read"

test rows-report-counts {markers are counted per rule} -body {
    set item "<item>\n<tags/>\n<category>'%s'</category>\n</item>\n"
    markers [makeFile "<report-database>\n<items>\n[format $item NW.c][format $item LU.a][format $item NW.c]</items>\n</report-database>\n" counts.lyrdb]
} -result {{LU.a 1} {NW.c 2}}

cleanupTests
