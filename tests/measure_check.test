package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
package require md5

set cases [file join $root tests cases measure]
set netlist [file join $root build extracted TGPL_X1.spice]
set record [::irloop::record::read TGPL_X1]

proc stored {corner key} {
    dict get $::record figures $corner $key
}

# one plain ngspice run in its own folder; returns the log
proc simulate {name deck} {
    set folder [file join [::tcltest::temporaryDirectory] measure_check $name]
    file delete -force $folder
    file mkdir $folder
    ::irloop::spiceinit $folder
    ::irloop::write_file [file join $folder deck.sp] $deck
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $folder
    catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} log
    set problem [::irloop::ngspice_problem $log]
    if {$problem ne ""} {
        return -code error "$name: $problem"
    }
    return $log
}

proc measured {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        return -code error "no $name in the log"
    }
    return $value
}

# hand calculation with a stand-in cell

# The stand-in draws 1.2 V / 1 Gohm = 1.2 nA in every state, 1.44 nW; D
# rises 16 times in 32 cycles at 100 % activity and each rise draws
# C V^2 = 10 fF x 1.44 V^2 = 14.4 fJ from the drivers' supply, 7.2 fJ a
# cycle; at 6.25 % one rise gives 0.45 fJ a cycle. The loaded driver also
# draws more short-circuit current than its unloaded copy, which put the
# run 2.3 % and 2.9 % above these.
set stand_in {}
test hand-leakage {leakage of the stand-in is V^2/R} -body {
    set plan [::irloop::measure::plan TGPL_X1 typ 16 full]
    dict set plan parts {leakage energy}
    set deck [::irloop::measure::deck $plan [file join $cases stand_in.spice] {D CK Q VDD VSS} {}]
    lassign [::irloop::measure::figures $plan [simulate stand_in $deck]] kind stand_in
    list $kind [dict get $stand_in leakage_pW]
} -result {figures 1440}

test hand-energy-100 {energy at 100 % activity is C V^2 per rising D, within 3 %} -body {
    set energy [dict get $stand_in energy_fJ 100]
    expr {abs($energy - 7.2) / 7.2 < 0.03 ? "ok" : $energy}
} -result ok

test hand-energy-6 {energy at 6.25 % activity is one rising D in 32 cycles, within 4 %} -body {
    set energy [dict get $stand_in energy_fJ 6.25]
    expr {abs($energy - 0.45) / 0.45 < 0.04 ? "ok" : $energy}
} -result ok

# the cell is 27 sites of 0.48 um on the 5.04 um row, and its load is 16
# minimum inverters of 0.8919 fF at typ and 0.8438 fF at slow
test hand-area {the stored area is that of 27 sites} -body {
    list [expr {abs([stored typ area_um2] - 27 * 0.48 * 5.04) < 1e-4}] [stored typ area_um2] [stored slow area_um2]
} -result {1 65.3184 65.3184}

test hand-load {the stored load is 16 minimum inverters at each corner} -body {
    list [stored typ load_fF] [stored slow load_fF] [format %.4g [expr {16 * 0.8919}]] [format %.4g [expr {16 * 0.8438}]]
} -result {14.27 13.5 14.27 13.5}

# second simulation of the stored figures of TGPL_X1

test stored-netlist {the stored figures were measured on the netlist of this build} -body {
    expr {[string tolower [md5::md5 -hex -file $netlist]] eq [dict get $record measured md5]}
} -result 1

# a plain deck: the drivers of the measurement (four minimum inverters),
# the extracted cell (TGPL_X1 unless named) and its load, D and CK ramps
# given at the drivers' inputs (ns), and the measure lines. Its 2 ps step
# is finer than the measurement's 5 ps.
proc plain {corner load stored d_source d_at ck_at stop measures {cell TGPL_X1}} {
    set row [::corners::get $corner]
    set vdd [dict get $row vdd]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set d0 [expr {$d_source ? $vdd : 0}]
    set d1 [expr {$vdd - $d0}]

    # the storage nodes of TGPL_X1 (X) and CP3L_X1 (QND) hold the inverse of Q
    set node [string tolower [::irloop::topology::storage [::irloop::topology::for_cell $cell]]]
    set lines [list "* second simulation of a stored $cell figure" \
        ".lib $models [dict get $row lib]" \
        ".option klu method=gear reltol=1e-3" \
        ".temp [dict get $row temp]" \
        ".include [file join $::root build extracted $cell.spice]" \
        ".subckt driver a y vdd vss" \
        "xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u" \
        "xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u" \
        ".ends" \
        "vdd vdd 0 $vdd" "vdr vdr 0 $vdd" "vss vss 0 0" \
        "vck cki 0 pwl(0 $vdd [expr {$ck_at - 0.025}]n $vdd [expr {$ck_at + 0.025}]n 0)" \
        "vd di 0 pwl(0 $d0 [expr {$d_at - 0.025}]n $d0 [expr {$d_at + 0.025}]n $d1)" \
        "xa cki ck vdr vss driver" "xb di d vdr vss driver" \
        "xdut d ck q vdd vss $cell" \
        "cload q 0 ${load}f" \
        ".ic v(xdut.$node)=[expr {(1 - $stored) * $vdd}]" \
        ".tran 1p ${stop}n 0 2p"]
    return "[join [concat $lines $measures] \n]\n.end\n"
}

set half 0.6
set load [stored typ load_fF]

# the driver delays of a settled run give the source time for a CK-D at
# the pins
proc source_for {ckd_ps ck_pin d_offset} {
    # D pin edge = D source + offset; CK-D = CK pin - D pin
    expr {($ck_pin - $ckd_ps * 1e-12 - $d_offset) * 1e9}
}

test second-ckq {CK-Q with D settled 1 ns early and the pulse on CP, both edges, within 1 ps} -body {
    set result {}
    foreach {edge sense old} {rise rise 0 fall fall 1} {
        set log [simulate ckq_$edge [plain typ $load $old [expr {1 - $old}] 0.2 1.2 3 [list \
            ".meas tran tck when v(ck)=$half rise=1" \
            ".meas tran tdd when v(d)=$half $sense=1" \
            ".meas tran ckq trig v(ck) val=$half rise=1 targ v(q) val=$half $sense=1" \
            ".meas tran pulse trig v(xdut.cp) val=$half rise=1 targ v(xdut.cp) val=$half fall=1"]]]
        set ::offset($edge) [expr {[measured $log tdd] - 0.2e-9}]
        set ::ck_pin [measured $log tck]
        foreach {name key} [list ckq ckq_${edge}_ps pulse pulse_${edge}_ps] {
            set difference [expr {[measured $log $name] * 1e12 - [stored typ $key]}]
            lappend result [expr {abs($difference) < 1.0 ? "ok" : $difference}]
        }
    }
    set result
} -result {ok ok ok ok}

test second-dq {the least D-Q of a falling D at its CK-D, within 1 ps} -body {
    set at [source_for [stored typ ckd_at_min_fall_ps] $ck_pin $offset(fall)]
    set log [simulate dq [plain typ $load 1 0 $at 1.2 3 [list \
        ".meas tran dq trig v(d) val=$half fall=1 targ v(q) val=$half fall=1"]]]
    set difference [expr {[measured $log dq] * 1e12 - [stored typ dq_min_fall_ps]}]
    expr {abs($difference) < 1.0 ? "ok" : $difference}
} -result ok

# a figure of a search is a boundary: 2 ps to the safe side the rule holds
# and 2 ps to the other side it does not
test second-setup {the datasheet setup of a falling D holds 2 ps early and misses 2 ps late} -body {
    set limit [expr {1.10 * [stored typ dq_min_fall_ps]}]
    set result {}
    foreach shift {2 -2} {
        set at [source_for [expr {[stored typ setup_fall_ps] + $shift}] $ck_pin $offset(fall)]
        set log [simulate setup_$shift [plain typ $load 1 0 $at 1.2 3 [list \
            ".meas tran dq trig v(d) val=$half fall=1 targ v(q) val=$half fall=1"]]]
        lappend result [expr {[measured $log dq] * 1e12 <= $limit}]
    }
    set result
} -result {1 0}

test second-liberty {the Liberty setup of a falling D at 60 fF holds 2 ps early and misses 2 ps late} -body {
    set heavy [stored typ liberty_load_fF]
    set log [simulate liberty_ref [plain typ $heavy 1 0 0.2 1.2 4 [list \
        ".meas tran ckq trig v(ck) val=$half rise=1 targ v(q) val=$half fall=1"]]]
    set limit [expr {1.05 * [measured $log ckq]}]
    set result {}
    foreach shift {2 -2} {
        set at [source_for [expr {[stored typ setup_liberty_fall_ps] + $shift}] $ck_pin $offset(fall)]
        set log [simulate liberty_$shift [plain typ $heavy 1 0 $at 1.2 4 [list \
            ".meas tran ckq trig v(ck) val=$half rise=1 targ v(q) val=$half fall=1" \
            ".meas tran qend find v(q) at=3.9n"]]]
        lappend result [expr {[measured $log ckq] <= $limit && [measured $log qend] < 0.12}]
    }
    set result
} -result {1 0}

# the worse hold is that of a D rising after the edge: Q captures 0 over a
# stored 1 and must stay within 0.12 V of 0
test second-hold {the hold of a rising D holds 2 ps late and misses 2 ps early} -body {
    set light [stored typ hold_load_fF]
    set result {}
    foreach shift {2 -2} {
        # D rises after the clock: its pin edge lies HOLD after the CK pin
        set at [source_for [expr {-([stored typ hold_rise_ps] + $shift)}] $ck_pin $offset(rise)]
        set log [simulate hold_$shift [plain typ $light 1 1 $at 1.2 3 [list \
            ".control" "run" \
            "meas tran settle when v(q)=0.12 fall=1" \
            "let from = settle + 5e-12" \
            "meas tran worst max v(q) from=\$&from to=3n" \
            "quit" ".endc"]]]
        lappend result [expr {[measured $log worst] <= 0.12}]
    }
    set result
} -result {1 0}

# CP3L_X1's rising hold is that of Q stored at the captured 0, judged as
# the measurement does: Q must stay within 0.12 V of 0 from 50 ps before
# the CK edge on. Its CK and D pins load the drivers otherwise than
# TGPL_X1's, so a settled run first gives its own pin times.
test second-hold-same {CP3L_X1's hold of a rising D over Q stored at 0 holds 2 ps late and misses 2 ps early} -body {
    set figures [dict get [::irloop::record::read CP3L_X1] figures typ]
    set light [dict get $figures hold_load_fF]
    set log [simulate hold_same_pins [plain typ $light 0 1 0.2 1.2 3 [list \
        ".meas tran tck when v(ck)=$half rise=1" \
        ".meas tran tdd when v(d)=$half rise=1"] CP3L_X1]]
    set pin [measured $log tck]
    set lag [expr {[measured $log tdd] - 0.2e-9}]
    set result {}
    foreach shift {2 -2} {
        set at [source_for [expr {-([dict get $figures hold_rise_ps] + $shift)}] $pin $lag]
        set log [simulate hold_same_$shift [plain typ $light 0 1 $at 1.2 3 [list \
            ".control" "run" \
            "meas tran tck when v(ck)=$half rise=1" \
            "let from = tck - 50e-12" \
            "meas tran worst max v(q) from=\$&from to=3n" \
            "quit" ".endc"] CP3L_X1]]
        lappend result [expr {[measured $log worst] <= 0.12}]
    }
    set result
} -result {1 0}

# toggle rate at the slow corner: D changes a quarter period before each
# rising CK, and Q must sit within 10 % of its new value at every edge
proc toggle_deck {period} {
    set row [::corners::get slow]
    set vdd [dict get $row vdd]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set t0 1.0
    set stop [expr {$t0 + 32 * $period + 0.02}]
    set lines [list "* second simulation of the stored toggle rate" \
        ".lib $models [dict get $row lib]" \
        ".option klu method=gear reltol=1e-3" \
        ".temp [dict get $row temp]" \
        ".include $::netlist" \
        ".subckt driver a y vdd vss" \
        "xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u" \
        "xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u" \
        ".ends" \
        "vdd vdd 0 $vdd" "vdr vdr 0 $vdd" "vss vss 0 0" \
        "vck cki 0 pulse($vdd 0 [expr {$t0 - 0.025}]n 50p 50p [expr {$period / 2 - 0.05}]n ${period}n)" \
        "vd di 0 pulse($vdd 0 [expr {$t0 - $period / 4 - 0.025}]n 50p 50p [expr {$period - 0.05}]n [expr {2 * $period}]n)" \
        "xa cki ck vdr vss driver" "xb di d vdr vss driver" \
        "xdut d ck q vdd vss TGPL_X1" \
        "cload q 0 [stored slow load_fF]f" \
        ".ic v(xdut.x)=$vdd" \
        ".tran 2p ${stop}n 0 10p"]
    for {set k 1} {$k <= 32} {incr k} {
        lappend lines ".meas tran q$k find v(q) at=[expr {$t0 + $k * $period}]n"
    }
    return "[join $lines \n]\n.end\n"
}

proc toggles {log vdd} {
    set want $vdd
    for {set k 1} {$k <= 32} {incr k} {
        if {abs([measured $log q$k] - $want) > 0.1 * $vdd} {
            return 0
        }
        set want [expr {$vdd - $want}]
    }
    return 1
}

test second-toggle {at the slow corner Q follows 1 % below the stored rate and not 1 % above it} -body {
    set period [expr {1.0 / [stored slow toggle_GHz]}]
    set result {}
    foreach factor {1.01 0.99} {
        lappend result [toggles [simulate toggle_$factor [toggle_deck [expr {$period * $factor}]]] 1.08]
    }
    set result
} -result {1 0}

cleanupTests
