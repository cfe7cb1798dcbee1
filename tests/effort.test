package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop

# effort prints its table; the tests keep only the result, and files
# are still written
proc quiet {args} {
    rename ::puts ::puts_real
    proc ::puts {args} {
        if {[llength $args] == 1 || ([llength $args] == 2 && [lindex $args 0] eq "-nonewline")} {
            return
        }
        ::puts_real {*}$args
    }
    catch {uplevel 1 $args} result options
    rename ::puts {}
    rename ::puts_real ::puts
    return -options $options $result
}

proc width {sizes device} {
    dict get $sizes $device w
}

# hand calculation for X1 at 16 loads: WL = 16 x 3 = 48 units, and (A.3)
# gives W2 = sqrt(48 x 1 / 5) = 3.098 units, so M6 = 3.098 x 0.15 = 0.465 um
# and M5 = 0.929 um, both rounded to the 0.01 um grid
test effort-x1 {TGPL_X1 at 16 loads: the output stage of (A.3)} -body {
    set sizes [quiet irloop::effort TGPL_X1]
    list [width $sizes M6] [width $sizes M5] [width $sizes M2] [width $sizes M1] \
        [width $sizes M3] [width $sizes M4] [width $sizes M9]
} -result {0.46 0.93 0.15 0.30 0.15 0.15 0.15}

# X4 at 64 loads: WL = 192, W1 = 4, W2 = sqrt(192 x 4 / 5) = 12.39 units,
# M6 = 1.859 um in four fingers of 0.46 (the widest nmos finger is 0.50),
# M5 = 3.718 um in four of 0.93, and the input inverter 0.60 um in two
# fingers of 0.30 and 1.20 um in two of 0.60
test effort-x4 {TGPL_X4 at 64 loads splits the output stage into fingers} -body {
    set sizes [quiet irloop::effort TGPL_X4]
    list [dict get $sizes M6] [dict get $sizes M5] [dict get $sizes M2] [dict get $sizes M1]
} -result {{w 0.46 nf 4} {w 0.93 nf 4} {w 0.30 nf 2} {w 0.60 nf 2}}

# 4 loads: W2 = sqrt(12 / 5) = 1.549 units, M6 = 0.232 um; 64 loads:
# W2 = 6.197 units, M6 = 0.930 um, over the 0.50 um finger in two of 0.46
test effort-load {the load moves only the output stage} -body {
    set light [quiet irloop::effort TGPL_X1 -load 4]
    set heavy [quiet irloop::effort TGPL_X1 -load 64]
    list [dict get $light M6] [dict get $heavy M6] [width $light M2] [width $heavy M2]
} -result {{w 0.23 nf 1} {w 0.46 nf 2} 0.15 0.15}

test effort-window {the delay inverters keep their long channels} -body {
    dict get [quiet irloop::effort TGPL_X1] M14
} -result {w 0.15 nf 1 l 0.24}

test effort-table {the table gives g, h and p of both stages} -body {
    rename ::puts ::puts_real
    proc ::puts {line} {append ::text $line \n}
    set ::text {}
    catch {irloop::effort TGPL_X1}
    rename ::puts {}
    rename ::puts_real ::puts
    list [regexp {input inverter and transmission gate\s+1\.667\s+4\.432\s+2\.778} $::text] \
        [regexp {output inverter\s+1\.000\s+5\.164\s+1\.000} $::text]
} -result {1 1}

# bad input
foreach {name arguments message} {
    zero     {TGPL_X1 -load 0}     {irloop: effort: the load must be a count of minimum inverters above zero, not '0'}
    negative {TGPL_X1 -load -16}   {irloop: effort: the load must be a count of minimum inverters above zero, not '-16'}
    word     {TGPL_X1 -load many}  {irloop: effort: the load must be a count of minimum inverters above zero, not 'many'}
    narrow   {TGPL_X1 -load 0.1}   {irloop: M5 of TGPL_X1 would be 0.073 um wide, under the kit's 0.15 um}
    unknown  {FOO_X1}              {irloop: unknown cell 'FOO_X1'}
    nostart  {INV_X2}              {irloop: topology inv has no logical-effort start}
    corner   {TGPL_X1 -corner nokit} {irloop: effort: unknown corner 'nokit' (known: typ, typ_1p20V_25C, slow, slow_1p08V_125C)}
    option   {TGPL_X1 -drive 2}    {irloop: effort: unknown option -drive}
} {
    test effort-$name "effort refuses $name input with one line" -body {
        quiet irloop::effort {*}$arguments
    } -returnCodes error -result $message
}

# emit adds the measured figures below the widths, so the two records
# agree on every line that effort writes
test effort-record {the committed record starts where effort writes, and its run began from those widths} -body {
    set copy [makeDirectory effort_home]
    file mkdir [file join $copy cells TGPL_X1]
    set home $::irloop::home
    set ::irloop::home $copy
    set status [catch {quiet irloop::effort TGPL_X1 -record} message]
    set ::irloop::home $home
    set written [::irloop::record::read TGPL_X1 [file join $copy cells TGPL_X1 TGPL_X1.sizes.tcl]]
    set committed [::irloop::record::read TGPL_X1]
    set range_start [::irloop::range::sizes TGPL_X1 [dict get $committed start load] {}]
    list $status [expr {[dict get $written start] eq [dict get $committed start]}] \
        [expr {[::irloop::optimise::key [dict get $written devices]] eq [::irloop::optimise::key $range_start]}] [dict exists $committed run command] \
        [dict exists $committed start_figures]
} -result {0 1 1 1 1}

cleanupTests
