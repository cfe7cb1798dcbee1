package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# runs SCRIPT through irloop's command line in DIR; returns {exit stdout stderr}
proc magic_run {dir script} {
    set file [file join $dir script.tcl]
    set handle [open $file w]
    puts $handle $script
    close $handle
    set kit $::env(PDK_ROOT)
    set here [pwd]
    cd $dir
    set status [catch {exec env IRLOOP_SCRIPT=$file magic -dnull -noconsole \
        -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $::root loop.tcl] 2> [file join $dir errors.txt]} output]
    cd $here
    set handle [open [file join $dir errors.txt] r]
    set errors [string trim [read $handle]]
    close $handle
    return [list $status $output $errors]
}

# paint of a saved .mag in um: the kit's lambda is 0.01 um, scaled by magscale
proc mag_paint {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set unit 0.01
    set paint [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $paint
}

# the rectangle of LAYER that holds the box, or {}
proc holder {paint layer box} {
    lassign $box bx1 by1 bx2 by2
    if {![dict exists $paint $layer]} {
        return {}
    }
    foreach rect [dict get $paint $layer] {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $bx1 + 1e-6 && $y1 <= $by1 + 1e-6 && $x2 >= $bx2 - 1e-6 && $y2 >= $by2 - 1e-6} {
            return $rect
        }
    }
    return {}
}

# every returned contact (0.16 um) and gate (0.13 um) against what was drawn;
# {} when all agree
proc misplaced {file kind geometry} {
    set paint [mag_paint $file]
    set diff [string index $kind 0]diffc
    set faults {}
    lassign [dict get $geometry strip] low high
    foreach x [dict get $geometry contacts] {
        if {[holder $paint $diff [list [expr {$x - 0.08}] $low [expr {$x + 0.08}] $high]] eq ""} {
            lappend faults "contact $x"
        }
    }
    foreach x [dict get $geometry gates] {
        if {[holder $paint $kind [list [expr {$x - 0.065}] [dict get $geometry bottom] [expr {$x + 0.065}] [dict get $geometry top]]] eq ""} {
            lappend faults "gate $x"
        }
    }
    if {[llength [dict get $paint $diff]] != [llength [dict get $geometry contacts]]} {
        lappend faults "[llength [dict get $paint $diff]] contacts drawn"
    }
    return $faults
}

set cases {}
foreach kind {nmos pmos} {
    foreach w {0.15 0.295 0.29 0.30} {
        foreach nf {1 2 6} {
            lappend cases $kind $w $nf
        }
    }
}
set dir [makeDirectory devices]
lassign [magic_run $dir "set ::cases [list $cases]\nsource [file join $root tests cases draw devices.tcl]"] status output errors
set drawn [dict create]
set refused [dict create]
foreach line [split $output \n] {
    if {[lindex $line 0] eq "drawn"} {
        lassign $line - kind w nf cell count geometry
        dict set drawn "$kind $w $nf" [list $cell $count $geometry]
    } elseif {[lindex $line 0] eq "refused"} {
        dict set refused "[lindex $line 1] [lindex $line 2] [lindex $line 3]" [lrange $line 4 end]
    }
}

test draw-run {the device script runs to its end} -body {
    list $status $errors
} -result {0 {}}

foreach {kind w nf} $cases {
    if {$w == 0.295} {
        # the generator grows w/2 each way on a 5 nm grid, so 0.295 comes out 0.30
        test draw-$kind-$w-$nf "a $kind of $w um, $nf fingers, is refused as drawn wider" -body {
            list [dict exists $drawn "$kind $w $nf"] [dict get $refused "$kind $w $nf"]
        } -match glob -result "0 {irloop: the generator drew $kind dev 0.300 um wide *}"
        continue
    }
    test draw-$kind-$w-$nf "a $kind of $w um, $nf fingers: contacts and gates where drawn, no DRC error" -body {
        lassign [dict get $drawn "$kind $w $nf"] cell count geometry
        list [misplaced [file join $dir $cell.mag] $kind $geometry] $count
    } -result {{} 0}
}

test draw-pitch {under 0.30 um the contacts are 0.57 apart, at 0.30 0.51} -body {
    lmap w {0.15 0.29 0.30} {
        set contacts [dict get [lindex [dict get $drawn "nmos $w 2"] 2] contacts]
        format %.2f [expr {[lindex $contacts 1] - [lindex $contacts 0]}]
    }
} -result {0.57 0.57 0.51}

# the comparison itself must see a contact that is not drawn, and Magic's
# count must see an error
test draw-misplaced {a contact moved by 0.01 um is found} -body {
    lassign [dict get $drawn "nmos 0.15 2"] cell count geometry
    set contacts [dict get $geometry contacts]
    dict set geometry contacts [lreplace $contacts 1 1 [expr {[lindex $contacts 1] + 0.01}]]
    misplaced [file join $dir $cell.mag] nmos $geometry
} -match glob -result {{contact *}}

test draw-misplaced-gate {a gate moved by 0.01 um is found} -body {
    lassign [dict get $drawn "pmos 0.29 6"] cell count geometry
    set gates [dict get $geometry gates]
    dict set geometry gates [lreplace $gates end end [expr {[lindex $gates end] - 0.01}]]
    misplaced [file join $dir $cell.mag] pmos $geometry
} -match glob -result {{gate *}}

test draw-drc-seen {a Metal1 sliver gives a DRC count above zero} -body {
    set sliver [makeDirectory sliver]
    lassign [magic_run $sliver "load SLIVER\nbox values 0 0 0.10 1.00\npaint metal1\nselect top cell\ndrc check\ndrc catchup\nputs \"count \[drc list count total\]\""] status output
    expr {[lindex [regexp -inline {count (\d+)} $output] 1] > 0}
} -result 1

cleanupTests
