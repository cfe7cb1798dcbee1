package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tech pincheck.tcl]
set cases [file join $root tests cases pins]

proc verdict {name} {
    lindex [lindex [::pincheck::check [file join $::cases $name.lef]] 0] 2
}

test pins-track2 {a pin on track 2 at a Metal2 track passes} -body {
    verdict track2
} -result pass

test pins-track1 {a pin on track 1 only fails} -body {
    verdict track1
} -result fail

test pins-track10 {a pin on track 10 passes} -body {
    verdict track10
} -result pass

test pins-track11 {a pin on track 11 only fails} -body {
    verdict track11
} -result fail

test pins-above5nm {a pin whose edge is 5 nm past a track centre fails} -body {
    verdict above5nm
} -result fail

test pins-left5nm {a pin 5 nm short of a Metal2 track fails} -body {
    verdict left5nm
} -result fail

test pins-onedge {a pin whose edges lie on both centres passes} -body {
    verdict onedge
} -result pass

test pins-poly {a pin without Metal1 fails} -body {
    verdict poly
} -result fail

test pins-power {supply pins are not judged} -body {
    llength [::pincheck::check [file join $cases track2.lef]]
} -result 1

test pins-missing {a missing LEF stops the check} -body {
    ::pincheck::check [file join $cases no_such.lef]
} -returnCodes error -match glob -result "pincheck: cannot read *"

foreach {name message} {
    garbled_rect {*holds '0.5OO'}
    no_end       {*PIN VDD inside PIN A*}
    no_semicolon {*has 11 numbers}
    no_size      {*has no SIZE}
    empty        {*holds no MACRO}
} {
    test pins-$name "a garbled LEF ($name) stops the check" -body {
        ::pincheck::check [file join $cases $name.lef]
    } -returnCodes error -match glob -result $message
}

test pins-exit {the command exits non-zero on a failing pin} -body {
    catch {exec [info nameofexecutable] [file join $root tech pincheck.tcl] [file join $cases track1.lef]}
} -result 1

test pins-library {every signal pin of the committed library passes} -body {
    set bad {}
    foreach verdict [::pincheck::check [file join $root lef irpulse.lef]] {
        if {[lindex $verdict 2] ne "pass"} {
            lappend bad [lrange $verdict 0 1]
        }
    }
    set bad
} -result {}

cleanupTests
