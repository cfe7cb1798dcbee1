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

# doglegs: a net split at its middle column lies below the other net on
# the left and above it on the right
test channel-dogleg-column {a loop through a net of three columns is broken at its middle one} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 3.0 bottom metal2 0.62] [terminal A 5.0 top metal2 4.4] \
        [terminal B 1.1 top metal2 4.4] [terminal B 4.9 bottom metal2 0.62]]
    set routes [::irloop::channel::route T $terminals {} 6.0 {3 4 5 6 7} {}]
    set pieces [lmap segment [dict get $routes A segments] {list [dict get $segment from] [dict get $segment track]}]
    set b [dict get $routes B track]
    list [llength $pieces] [expr {[lindex $pieces 0 1] < $b && $b < [lindex $pieces 1 1]}] [dict get $routes A jogs]
} -result {2 1 {}}

test channel-dogleg-jog {a loop through two nets of two columns is broken by a Metal2 jog} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 4.0 top metal2 4.4] \
        [terminal B 1.1 top metal2 4.4] [terminal B 3.9 bottom metal2 0.62]]
    set routes [::irloop::channel::route T $terminals {} 6.0 {3 4 5 6 7} {}]
    set found {}
    dict for {net route} $routes {
        foreach x [dict get $route jogs] {
            set tracks [lsort -integer [::irloop::channel::tracks_at $route $x]]
            set middle [dict get $routes [expr {$net eq "A" ? "B" : "A"}] track]
            lappend found [expr {[lindex $tracks 0] < $middle && $middle < [lindex $tracks 1]}]
        }
    }
    list $found [dict size $routes]
} -result {1 2}

test channel-dogleg-loop {risers too near for a jog still stop with one line} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 top metal2 4.4] \
        [terminal B 2.1 bottom metal2 0.62] [terminal B 1.1 top metal2 4.4]]
    ::irloop::channel::route T $terminals {} 6.0 {3 4 5} {}
} -returnCodes error -result {irloop: T: the channel's risers cross in a loop through A, and no dogleg route was found}

test channel-dogleg-trials {a search past its trial count gives up} -setup {
    set saved $::irloop::channel::trials
    set ::irloop::channel::trials 1
} -body {
    set terminals [list \
        [terminal A 1.0 bottom metal2 0.62] [terminal A 2.0 bottom metal2 0.62] \
        [terminal B 1.5 bottom metal2 0.62] [terminal B 2.5 bottom metal2 0.62]]
    ::irloop::channel::doglegs T $terminals {A {0.855 2.145} B {1.355 2.645}} {} 6.0 {3 4 5} {}
} -cleanup {
    set ::irloop::channel::trials $saved
} -result {}

# risers of one net from both rows, too near for two pads, meet on one track
test channel-pairs {a net's risers 0.30 apart from both rows pair up; in line or 0.60 apart they do not} -body {
    list [::irloop::channel::pairs [list [terminal A 1.0 bottom metal2 0.62] [terminal A 1.3 top metal2 4.4]] A] \
        [::irloop::channel::pairs [list [terminal A 1.0 bottom metal2 0.62] [terminal A 1.0 top metal2 4.4]] A] \
        [::irloop::channel::pairs [list [terminal A 1.0 bottom metal2 0.62] [terminal A 1.6 top metal2 4.4]] A] \
        [::irloop::channel::pairs [list [terminal A 1.0 bottom metal2 0.62] [terminal A 1.3 top poly 4.4]] A]
} -result {{{1.0 1.3 metal2}} {} {} {}}

test channel-pairs-unsplit {a net is never split inside such a pair} -body {
    set terminals [list [terminal A 1.0 bottom metal2 0.62] [terminal A 1.3 top metal2 4.4] [terminal A 3.0 bottom metal2 0.62]]
    set segments [::irloop::channel::segments $terminals {A {1.0 1.3 3.0}} {} {} 6.0]
    lmap segment $segments {list [dict get $segment from] [dict get $segment to] [llength [dict get $segment terminals]]}
} -result {{1.0 3.0 3}}

test channel-cycle {a loop of orders is found, and none where there is none} -body {
    list [::irloop::channel::cycle {0 {1 1} 1 {2 1} 2 {0 2}} 3] [::irloop::channel::cycle {0 {1 1} 1 {2 1}} 3]
} -result {{0 1 2} {}}

test channel-tracks-at {a riser joins every segment that reaches its column} -body {
    set route {segments {{track 3 left 0.8 right 2.1 from 1.0 to 2.0} {track 5 left 1.8 right 3.1 from 2.0 to 3.0}}}
    list [::irloop::channel::tracks_at $route 1.0] [::irloop::channel::tracks_at $route 2.0] [::irloop::channel::tracks_at $route 3.0]
} -result {3 {3 5} 5}

# arrangements: the topology's own first
test channel-orders {every order of three columns, the given one first} -body {
    set orders [::irloop::channel::orders 3]
    list [llength $orders] [lindex $orders 0] [llength [lsort -unique $orders]]
} -result {6 {0 1 2} 6}

test channel-flips {chain reversals, none first and single ones next} -body {
    set masks [::irloop::channel::flips 2]
    list [llength $masks] [lrange $masks 0 4]
} -result {16 {0 1 2 4 8}}

test channel-reversed {a group is reversed end for end only where its device is symmetric} -body {
    set group {left 0.0 right 1.32 contacts {0.145 0.66 1.175} devices {MA MB} fingers {1 1} nets {X Y Z} gates_nets {A B}}
    set turned [::irloop::channel::reversed $group]
    list [dict get $turned nets] [dict get $turned devices] [dict get $turned gates_nets] \
        [::irloop::channel::reversed [dict replace $group contacts {0.145 0.70 1.175}]]
} -result {{Z Y X} {MB MA} {B A} {}}

# a pin's landing: the Via1 pad on Metal2 track 16 (x 7.68) of a wire on
# track 7 spans 7.535 to 7.825, so another net's riser 0.20 um wide must
# stand with its centre 0.31 um off for the 0.21 um spacing
proc landing {riser_x wire} {
    lassign $wire left right
    set terminals [list \
        [dict create net D x 7.68 side top layer poly y 4.5 length 0.13] \
        [dict create net R x $riser_x side bottom layer metal2 y 0.7]]
    set routes [dict create \
        D [dict create track 7 left $left right $right access 7.68 segments [list [list track 7 left $left right $right]]] \
        R [dict create track 8 left 7.9 right 9.0 segments {{track 8 left 7.9 right 9.0}}]]
    ::irloop::channel::taken_pins $terminals $routes {D} 17.76
}

test channel-landing-taken {a riser 0.175 um from the only landing takes the pin} -body {
    landing 8.10 {7.16 8.02}
} -result {D 7.68}

test channel-landing-spacing {a riser 0.21 um from the landing leaves it, 0.205 um does not} -body {
    list [landing 8.135 {7.16 8.02}] [landing 8.13 {7.16 8.02}]
} -result {{} {D 7.68}}

test channel-landing-other {a second crossing of the wire that is free leaves the pin reachable} -body {
    landing 8.10 {7.00 8.60}
} -result {}

# the landing 7.68 of D on track 7 (y 2.94) with another net's riser at
# x 8.05 ending on track 6 (its pad up to y 2.62) and a third net's riser
# at x 8.34: a Via1 pad of 0.29 by 0.20 um clears both, but neither Metal2
# patch of the least area (0.2 by 0.72 um either way) does
proc crowded {landings} {
    set saved $::irloop::channel::landings
    set ::irloop::channel::landings $landings
    set terminals [list \
        [dict create net D x 7.68 side top layer poly y 4.5 length 0.13] \
        [dict create net R x 8.05 side bottom layer metal2 y 0.7] \
        [dict create net S x 8.34 side bottom layer metal2 y 0.7]]
    set routes [dict create \
        D [dict create track 7 left 7.16 right 8.02 access 7.68 segments {{track 7 left 7.16 right 8.02}}] \
        R [dict create track 6 left 7.9 right 9.0 segments {{track 6 left 7.9 right 9.0}}] \
        S [dict create track 10 left 8.2 right 9.0 segments {{track 10 left 8.2 right 9.0}}]]
    set taken [::irloop::channel::taken_pins $terminals $routes {D} 17.76]
    set ::irloop::channel::landings $saved
    return $taken
}

test channel-landing-area {a landing with no room for Metal2's least area takes the pin, where the bare Via1 pad fits} -body {
    list [crowded $::irloop::channel::landings] [crowded {{0.145 0.10}}]
} -result {{D 7.68} {}}

cleanupTests
