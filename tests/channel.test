package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop

set table {
    MA nmos Y  A VSS
    MB nmos Z  B Y
    MC nmos Z  C VSS
    MD nmos Y  D VSS
}
set sizes {
    MA {w 0.15 nf 1} MB {w 0.15 nf 1} MC {w 0.30 nf 1} MD {w 0.15 nf 2}
}
proc table {} {
    set result {}
    foreach {name kind drain gate source} $::table {
        dict set result $name [list $kind $drain $gate $source]
    }
    return $result
}

# device chains
test channel-share {devices of one size that meet on a net share a diffusion} -body {
    set groups [::irloop::channel::groups T {{MA VSS} {MB Y}} [table] $sizes]
    list [llength $groups] [dict get [lindex $groups 0] nets] [dict get [lindex $groups 0] gates]
} -result {1 {VSS Y Z} {A B}}

test channel-split-width {a change of width starts a new device} -body {
    set groups [::irloop::channel::groups T {{MB Y} {MC Z}} [table] $sizes]
    lmap group $groups {dict get $group nets}
} -result {{Y Z} {Z VSS}}

test channel-split-net {devices that meet on different nets do not share} -body {
    set groups [::irloop::channel::groups T {{MA Y} {MB Y}} [table] $sizes]
    lmap group $groups {dict get $group nets}
} -result {{Y VSS} {Y Z}}

test channel-fingers {a two-finger device ends on its first net} -body {
    set groups [::irloop::channel::groups T {{MD VSS} {MA VSS}} [table] $sizes]
    list [llength $groups] [dict get [lindex $groups 0] nets] [dict get [lindex $groups 0] fingers]
} -result {1 {VSS Y VSS Y} {2 1}}

test channel-bad-net {a link on a net the device does not touch stops} -body {
    ::irloop::channel::groups T {{MA Z}} [table] $sizes
} -returnCodes error -result {irloop: MA of T has no terminal on Z}

test channel-bad-device {a link to a device the table lacks stops} -body {
    ::irloop::channel::groups T {{MX Y}} [table] $sizes
} -returnCodes error -result {irloop: T has no device MX}

# spans on tracks
test channel-fits-gap {spans 0.18 apart fit, 0.17 apart do not} -body {
    list [::irloop::channel::fits {1.0 2.0} {{2.18 3.0}}] [::irloop::channel::fits {1.0 2.0} {{2.17 3.0}}] \
        [::irloop::channel::fits {2.18 3.0} {{1.0 2.0}}] [::irloop::channel::fits {2.17 3.0} {{1.0 2.0}}]
} -result {1 0 1 0}

proc terminal {net x side layer y} {
    dict create net $net x $x side $side layer $layer y $y
}

# two nets side by side share the lowest track their risers favour
test channel-route-near {each net takes the track nearest its risers} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 bottom metal2 0.62] \
        [terminal B 3.0 top metal2 4.4] [terminal B 4.0 top metal2 4.4]]
    set routes [::irloop::channel::route T $terminals {} 6.0 {3 4 5 6 7 8 9} {}]
    list [dict get $routes A track] [dict get $routes B track]
} -result {3 9}

# a riser from the pmos row over one from the nmos row puts its net higher
test channel-route-order {risers at one x from both rows order their nets} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 top metal2 4.4] \
        [terminal B 2.1 bottom metal2 0.62] [terminal B 3.0 top metal2 4.4]]
    set routes [::irloop::channel::route T $terminals {} 6.0 {3 4 5} {}]
    expr {[dict get $routes A track] > [dict get $routes B track]}
} -result 1

test channel-route-loop {risers that cross both ways stop with one line} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 top metal2 4.4] \
        [terminal B 2.1 bottom metal2 0.62] [terminal B 1.1 top metal2 4.4]]
    ::irloop::channel::route T $terminals {} 6.0 {3 4 5} {}
} -returnCodes error -match glob -result {irloop: T: the channel's risers cross in a loop through *}

test channel-route-full {more overlapping nets than tracks stop with one line} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 3.0 bottom metal2 0.62] \
        [terminal B 1.5 bottom metal2 0.62] [terminal B 3.5 bottom metal2 0.62] \
        [terminal C 2.0 bottom metal2 0.62] [terminal C 4.0 bottom metal2 0.62]]
    ::irloop::channel::route T $terminals {} 6.0 {3 4} {}
} -returnCodes error -match glob -result {irloop: T: the channel has no track for *}

test channel-route-pin {a pin's span reaches an inner Metal2 track} -body {
    set terminals [list [terminal A 1.1 bottom poly 0.8] [terminal A 1.2 top poly 4.2]]
    set route [dict get [::irloop::channel::route T $terminals {A} 6.0 {3 4 5} {}] A]
    set x [dict get $route access]
    list $x [expr {[dict get $route left] <= $x - 0.145 && [dict get $route right] >= $x + 0.145}]
} -result {0.96 1}

test channel-route-blocked {a blocked track is passed over} -body {
    set terminals [list [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 bottom metal2 0.62]]
    dict get [::irloop::channel::route T $terminals {} 6.0 {3 4 5} {3 {{0.5 2.5}}}] A track
} -result 4

cleanupTests
