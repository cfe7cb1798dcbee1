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

# CP3L_X1 at 16 loads, by hand: WL = 48 units, and equal efforts on the
# rise path, (2/3)(2 W2 + 1 + 1) / W1 = (2/3)(4 + WL) / W2 with W1 = 1,
# give 2 W2^2 + 2 W2 - 52 = 0, W2 = (-2 + sqrt(4 + 416)) / 4 = 4.6235
# units; M7 = 0.6935 um in two fingers of 0.35 (over the 0.50 um nmos
# finger), M8 = 1.387 um in two of 0.69; each rise stage has
# f = (2/3)(52 / 4.6235) = 7.498, and the fall path's half latch
# h = (4.6235 + 1 + 1) / 2 = 3.312
test effort-cp3l {CP3L_X1 at 16 loads: W2 from the rise path of (A.9)} -body {
    set sizes [quiet irloop::effort CP3L_X1]
    list [dict get $sizes M7] [dict get $sizes M8] [width $sizes M5] [width $sizes M2] \
        [width $sizes M6] [width $sizes M1] [width $sizes M10] [dict get $sizes M26]
} -result {{w 0.35 nf 2} {w 0.69 nf 2} 0.15 0.30 0.15 0.30 0.15 {w 0.15 nf 1 l 0.30}}

test effort-cp3l-table {the table gives g, h and p of the rise and fall paths} -body {
    rename ::puts ::puts_real
    proc ::puts {line} {append ::text $line \n}
    set ::text {}
    catch {irloop::effort CP3L_X1}
    rename ::puts {}
    rename ::puts_real ::puts
    list [regexp {fall: half latch M1 to M3 into R\s+1\.333\s+3\.312\s+1\.333\s+4\.416} $::text] \
        [regexp {fall: pull-down M7 into Q\s+0\.333\s+11\.247\s+1\.000} $::text] \
        [regexp {rise: half latch M4 to M6 into S\s+0\.667\s+11\.247\s+0\.667\s+7\.498} $::text] \
        [regexp {rise: pull-up M8 into Q\s+0\.667\s+11\.247\s+1\.000\s+7\.498} $::text]
} -result {1 1 1 1}

# the efforts of a record's own widths: at the start they are the start's
test effort-sizes {the efforts of the committed record's widths} -body {
    set sizes [quiet irloop::effort CP3L_X1 -sizes $root/cells/CP3L_X1/CP3L_X1.sizes.tcl]
    expr {$sizes eq [dict get [::irloop::record::read CP3L_X1] devices]}
} -result 1

set cp3l_devices [dict get [::irloop::record::read CP3L_X1 $root/cells/CP3L_X1/CP3L_X1.sizes.tcl] devices]
proc cp3l_record {name devices} {
    makeFile "cell CP3L_X1\ntopology cp3l\nstart {load 16}\ndevices {$devices}" $name.sizes.tcl
}

# 3 W2 = 13.87 units is the greatest output stage at 16 loads; five
# fingers of 0.42 um are 14 units
foreach {name devices message} [list \
    no_m25  [dict remove $cp3l_devices M25] {irloop: sizes of CP3L_X1 have no M25} \
    no_m26  [dict remove $cp3l_devices M26] {irloop: sizes of CP3L_X1 have no M26} \
    narrow  [dict replace $cp3l_devices M7 {w 0.10 nf 1}] {irloop: device M7 of CP3L_X1 is 0.10 um wide, under the kit's 0.15 um} \
    outside [dict replace $cp3l_devices M7 {w 0.42 nf 5} M8 {w 0.84 nf 5}] \
        {irloop: group output of CP3L_X1 lies above its greatest, 13.87 units (M7 2.08 um)} \
] {
    test effort-cp3l-$name "effort -sizes refuses a record with $name with one line" -body {
        quiet irloop::effort CP3L_X1 -sizes [cp3l_record $name $devices]
    } -returnCodes error -result $message
}

foreach {name arguments message} {
    zero     {CP3L_X1 -load 0}   {irloop: effort: the load must be a count of minimum inverters above zero, not '0'}
    negative {CP3L_X1 -load -16} {irloop: effort: the load must be a count of minimum inverters above zero, not '-16'}
} {
    test effort-cp3l-$name "effort refuses CP3L_X1 with a $name load" -body {
        quiet irloop::effort {*}$arguments
    } -returnCodes error -result $message
}

test effort-sizes-load {a record's efforts at no load stop} -body {
    quiet irloop::effort CP3L_X1 -load 0 -sizes $root/cells/CP3L_X1/CP3L_X1.sizes.tcl
} -returnCodes error -result {irloop: effort: the load must be a count of minimum inverters above zero, not '0'}

test effort-sizes-record {-sizes and -record together stop} -body {
    quiet irloop::effort CP3L_X1 -record -sizes $root/cells/CP3L_X1/CP3L_X1.sizes.tcl
} -returnCodes error -result {irloop: effort: -sizes reads a record and -record writes one, not both}

# PGEN_X2 at 32 loads, by hand: WL = 96 units on each output and a stage
# effort of 4 throughout. The output inverters take 96 / 4 = 24 units of
# gate, M16 = 8 units = 1.20 um in three fingers of 0.40 and M15 = 2.40 um
# in three of 0.80; the split inverter 24 / 4 = 6 units, M12 = 0.30 um
# and M11 = 0.60 um, with the gate's nmos M13 half as wide and its pmos M14
# three quarters as wide, 0.15 and 0.45 um; the NAND2 drives
# the split inverter and the CPR inverter through the gate, 6 + 24 = 30
# units, so its input is (4/3) x 30 / 4 = 10 units, 5 a device: M9 =
# 0.75 um in two fingers of 0.38 (over the 0.50 um nmos finger), M7 = 0.75 um
test effort-pgen {PGEN_X2 at 32 loads: the output stage and its taps sized for the load} -body {
    set sizes [quiet irloop::effort PGEN_X2]
    list [dict get $sizes M16] [dict get $sizes M15] [dict get $sizes M18] [dict get $sizes M17] \
        [width $sizes M12] [width $sizes M11] [width $sizes M13] [width $sizes M14] \
        [dict get $sizes M9] [dict get $sizes M7] [dict get $sizes M2] [dict get $sizes M20]
} -result {{w 0.40 nf 3} {w 0.80 nf 3} {w 0.40 nf 3} {w 0.80 nf 3} 0.30 0.60 0.15 0.45 {w 0.38 nf 2} {w 0.75 nf 1} {w 0.15 nf 1 l 0.30} {w 0.15 nf 1}}

test effort-pgen-table {the table gives g, h and p of the three stages} -body {
    rename ::puts ::puts_real
    proc ::puts {line} {append ::text $line \n}
    set ::text {}
    catch {irloop::effort PGEN_X2}
    rename ::puts {}
    rename ::puts_real ::puts
    list [regexp {for 32 minimum inverters .* WL 96\.00 units} $::text] \
        [regexp {window NAND2 M7 to M10 into WN\s+1\.333\s+3\.000\s+2\.000\s+4\.000\s+5\.000} $::text] \
        [regexp {split M11 M12 and gate M13 M14\s+1\.000\s+4\.000\s+1\.000\s+4\.000\s+2\.000} $::text] \
        [regexp {output M15 to M18 into CPR, CPFN\s+1\.000\s+4\.000\s+1\.000\s+4\.000\s+8\.000} $::text]
} -result {1 1 1 1}

# 16 loads: WL = 48, the output stage 4 units (M16 0.60 um in two fingers
# of 0.30) and the split 1 unit by effort, held at 2 so that M13 keeps its
# 0.15 um; the start lies in the range that it sets
test effort-pgen-light {PGEN_X2 at 16 loads keeps M13 at the least width} -body {
    set sizes [quiet irloop::effort PGEN_X2 -load 16]
    set record [dict create cell PGEN_X2 topology pgen start {load 16} devices $sizes]
    list [dict get $sizes M16] [width $sizes M12] [width $sizes M13] [width $sizes M14] \
        [catch {::irloop::range::check PGEN_X2 $record}]
} -result {{w 0.30 nf 2} 0.30 0.15 0.45 0}

set pgen_devices [dict get [::irloop::record::read PGEN_X2 $root/cells/PGEN_X2/PGEN_X2.sizes.tcl] devices]
proc pgen_record {name devices} {
    makeFile "cell PGEN_X2\ntopology pgen\nstart {load 32}\ndevices {$devices}" $name.sizes.tcl
}

# twice the start, 16 units, is the greatest output stage at 32 loads;
# six fingers of 0.45 um are 18 units
foreach {name devices message} [list \
    no_m17  [dict remove $pgen_devices M17] {irloop: sizes of PGEN_X2 have no M17} \
    no_m16  [dict remove $pgen_devices M16] {irloop: sizes of PGEN_X2 have no M16} \
    outside [dict replace $pgen_devices M16 {w 0.45 nf 6} M15 {w 0.90 nf 6} M18 {w 0.45 nf 6} M17 {w 0.90 nf 6}] \
        {irloop: group output of PGEN_X2 lies above its greatest, 16.00 units (M16 2.40 um)} \
    under   [dict replace $pgen_devices M16 {w 0.29 nf 2} M15 {w 0.58 nf 2} M18 {w 0.29 nf 2} M17 {w 0.58 nf 2}] \
        {irloop: group output of PGEN_X2 lies under its least, 4.00 units (M16 0.60 um)} \
] {
    test effort-pgen-$name "effort -sizes refuses a PGEN_X2 record with $name with one line" -body {
        quiet irloop::effort PGEN_X2 -sizes [pgen_record $name $devices]
    } -returnCodes error -result $message
}

foreach {name arguments message} {
    zero     {PGEN_X2 -load 0}   {irloop: effort: the load must be a count of minimum inverters above zero, not '0'}
    negative {PGEN_X2 -load -32} {irloop: effort: the load must be a count of minimum inverters above zero, not '-32'}
} {
    test effort-pgen-$name "effort refuses PGEN_X2 with a $name load" -body {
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
