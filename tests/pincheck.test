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

proc detail {name} {
    lindex [lindex [::pincheck::check [file join $::cases $name.lef]] 0] 3
}

# exit status and output of the command on one case
proc run {name} {
    set command [list [info nameofexecutable] [file join $::root tech pincheck.tcl] [file join $::cases $name.lef]]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [string trimright [read $pipe] \n]
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# pad at track 2, Metal2 track 1
test pins-pad-h {a pin that exactly holds a 0.29 x 0.21 pad passes} -body {
    verdict pad_h
} -result pass

test pins-pad-v {a pin that exactly holds a 0.21 x 0.29 pad passes} -body {
    verdict pad_v
} -result pass

foreach {name side} {
    pad_h_left   {0.29 x 0.21 short left,}
    pad_h_right  {0.29 x 0.21 short right,}
    pad_h_bottom {0.29 x 0.21 short bottom,}
    pad_h_top    {0.29 x 0.21 short top,}
    pad_v_left   {0.21 x 0.29 short left}
    pad_v_right  {0.21 x 0.29 short right}
    pad_v_bottom {0.21 x 0.29 short bottom}
    pad_v_top    {0.21 x 0.29 short top}
} {
    test pins-[string map {_ -} $name] "a pin 5 nm short of the pad ($name) fails" -body {
        list [verdict $name] [string match "*track 2, Metal2 track 1 *$side*" [detail $name]]
    } -result {fail 1}
}

test pins-pad-1nm {a pin one LEF grid step short of the pad fails} -body {
    verdict pad_h_left1nm
} -result fail

# pins of several rectangles
test pins-touching {two touching rectangles that hold the pad only together pass} -body {
    verdict touching
} -result pass

test pins-overlap {two overlapping rectangles that hold the pad only together pass} -body {
    verdict overlap
} -result pass

test pins-gap {two rectangles 5 nm apart across the pad fail} -body {
    verdict gap
} -result fail

test pins-cross {a cross that misses the pad's corners fails} -body {
    verdict cross
} -result fail

test pins-hole {a hole inside the pad fails} -body {
    verdict hole
} -result fail

test pins-two-points {a pin that holds the pad at one of two covered crossings passes on that one} -body {
    list [verdict two_points] [string match "Via1 pad at track 2, Metal2 track 1 *, and 1 covered crossing without a whole pad not counted" [detail two_points]]
} -result {pass 1}

test pins-onedge {a pin that touches a crossing with its corner fails} -body {
    verdict onedge
} -result fail

# pins that claim no access point
test pins-above5nm {a pin whose edge is 5 nm above a track fails} -body {
    verdict above5nm
} -result fail

test pins-left5nm {a pin 5 nm short of a Metal2 track fails} -body {
    verdict left5nm
} -result fail

test pins-track1 {a pin on track 1 only fails} -body {
    list [verdict track1] [detail track1]
} -result {fail {claims no access point, meets inner Metal2 tracks only on track 1}}

test pins-track2 {a pin on track 2 passes} -body {
    verdict track2
} -result pass

test pins-track10 {a pin on track 10 passes} -body {
    verdict track10
} -result pass

test pins-track11 {a pin on track 11 only fails} -body {
    verdict track11
} -result fail

test pins-edge-left {a pin on the Metal2 track at x = 0 only fails} -body {
    list [verdict edge_left] [detail edge_left]
} -result {fail {claims no access point, meets pin tracks only on the edge Metal2 track at x = 0.000}}

test pins-edge-right {a pin on the Metal2 track at the cell width only fails} -body {
    list [verdict edge_right] [detail edge_right]
} -result {fail {claims no access point, meets pin tracks only on the edge Metal2 track at x = 0.960}}

test pins-poly {a pin without Metal1 fails} -body {
    list [verdict poly] [detail poly]
} -result {fail {claims no access point, no Metal1 (only GatPoly)}}

test pins-obs {an obstruction block is read past, and the pin still judged} -body {
    verdict obs
} -result pass

test pins-power {supply pins are not judged} -body {
    lmap verdict [::pincheck::check [file join $cases track2.lef]] {lindex $verdict 1}
} -result A

# input the check cannot read
test pins-missing {a missing LEF stops the check} -body {
    ::pincheck::check [file join $cases no_such.lef]
} -returnCodes error -match glob -result "pincheck: cannot read *"

foreach {name message} {
    empty          {pincheck: no END LIBRARY}
    no_macro       {*holds no MACRO}
    garbled_rect   {*holds '0.6OO'}
    no_semicolon   {*has 11 numbers}
    rect_five      {*has 5 numbers}
    no_end         {*PIN VDD inside PIN A*}
    wrong_end      {*unexpected END B*}
    no_end_library {pincheck: no END LIBRARY}
    no_size        {*has no SIZE}
    origin         {*ORIGIN of CASE_X1*}
    polygon        {*POLYGON of CASE_X1/A is not read*}
    obs_open       {*unexpected END CASE_X1*}
} {
    test pins-$name "a garbled LEF ($name) stops the check" -body {
        ::pincheck::check [file join $cases $name.lef]
    } -returnCodes error -match glob -result $message
}

# command line
test pins-exit {the command exits 1 on a failing pin} -body {
    lindex [run track1] 0
} -result 1

test pins-exit-pass {the command exits 0 when every pin passes} -body {
    run pad_h
} -result {0 {pass CASE_X1/A: Via1 pad at track 2, Metal2 track 1 (0.29 x 0.21)}}

test pins-exit-missing {the command exits 1 with one line on a missing LEF} -body {
    run no_such
} -match glob -result {1 {pincheck: cannot read *no_such.lef}}

test pins-exit-garbled {the command exits 1 with one line on a garbled LEF} -body {
    run garbled_rect
} -result {1 {pincheck: RECT of CASE_X1/A holds '0.6OO'}}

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
