# measure: the figures of a latch from one ngspice session per corner,
# searches written as .control loops and every trial judged again here

namespace eval ::irloop::measure {
    # D and CK come through four-times-minimum inverters on their own
    # supply, whose inputs ramp over this time (ns, 0 to 100 %)
    variable driver {nmos 0.60 pmos 1.20 l 0.13}
    variable ramp 0.05

    # largest time step of a trial (ns), and the capturing edge (ns)
    variable step 0.005
    variable edge_at 1.2
    variable settled 1.0

    # pass limits, as shares of the minimum D-Q, of CK-Q and of the supply
    variable dq_share 0.10
    variable ckq_share 0.05
    variable swing 0.10

    # the setup characteristic: D from TOP ns ahead of the clock, later by
    # STEP each point, until the first point after a capture that misses;
    # both scale with the corner's slowness
    variable scan {top 0.25 step 0.05 points 40}
    variable refine_steps 4
    variable setup_steps 6
    variable liberty_steps 10
    variable hold {low -0.1 high 1.0 steps 11}
    variable toggle {low 0.2 high 2.0 steps 10 cycles 32}

    # energy: changes of D in 32 cycles of a 2 ns clock
    variable changes {2 4 8 16 32}
    variable cycles 32
    variable period 2.0
    variable candidate_changes 8
}

proc ::irloop::measure::num {value} {
    return [format %.6g $value]
}

# plan

# everything the deck and the reader of its log must agree on
proc ::irloop::measure::plan {cell corner load set} {
    variable scan
    variable hold
    variable toggle
    variable changes
    variable candidate_changes
    variable setup_steps
    variable liberty_steps
    variable refine_steps
    if {[catch {::corners::get $corner} row]} {
        ::irloop::fail "measure: unknown corner '$corner'"
    }
    if {![string is double -strict $load] || $load <= 0} {
        ::irloop::fail "measure: the load must be a count of minimum inverters above zero, not '$load'"
    }
    set k [::corners::slowness $corner]
    set short [::corners::short $corner]
    set cinv [::irloop::effort::cinv $short]
    set loads [::grid::loads $cell]
    set plan [dict create cell $cell corner $short name [dict get $row name] \
        vdd [dict get $row vdd] load $load cl [expr {$load * $cinv}] \
        heavy [expr {[lindex $loads end] * 1e-12}] light [expr {[lindex $loads 0] * 1e-12}] \
        set $set k $k \
        top [expr {[dict get $scan top] * $k}] scan_step [expr {[dict get $scan step] * $k}] \
        points [dict get $scan points] refine_steps $refine_steps setup_steps $setup_steps \
        liberty_steps $liberty_steps \
        hold_low [expr {[dict get $hold low] * $k}] hold_high [expr {[dict get $hold high] * $k}] \
        hold_steps [dict get $hold steps] \
        toggle_low [expr {[dict get $toggle low] * $k}] toggle_high [expr {[dict get $toggle high] * $k}] \
        toggle_steps [dict get $toggle steps] toggle_cycles [dict get $toggle cycles]]

    # a candidate measures what the metric needs at its first corner and
    # what the rejection rules need at the others
    switch -- $set {
        full      { set parts {scan setup liberty hold energy leakage} }
        first     { set parts {scan energy leakage} }
        candidate { set parts {scan hold} }
        hold      { set parts {hold} }
        default   { ::irloop::fail "measure: unknown set '$set'" }
    }
    if {$set eq "full" && [dict get $row process] eq "ss"} {
        lappend parts toggle
    }
    dict set plan parts $parts
    dict set plan changes [expr {$set eq "full" ? $changes : [list $candidate_changes]}]
    return $plan
}

# deck

proc ::irloop::measure::deck {plan netlist ports probe {storage X}} {
    variable driver
    variable ramp
    variable edge_at
    dict with plan {}
    set models [file join $::env(PDK_ROOT) $::irloop::kit libs.tech ngspice models cornerMOSlv.lib]
    set row [::corners::get $corner]
    set nodes [lmap port $ports {string tolower $port}]

    # the default charge tolerance (10 fC) lies above every node charge of
    # a latch, so the largest step alone would set the energy
    set lines [list \
        "* irloop measure $cell at $name, $load minimum inverters ([format %.2f [expr {$cl * 1e15}]] fF)" \
        ".lib $models [dict get $row lib]" \
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16" \
        ".temp [dict get $row temp]" \
        ".param vdd=$vdd rmp=${ramp}n" \
        ".param cl=[num $cl] ckat=${edge_at}n ckhi=100n ckper=200n ck0=0 dat=0.2n dhi=100n dper=200n d0=0 xic=$vdd" \
        ".include $netlist" \
        "" \
        ".subckt irloop_driver a y vdd vss" \
        "xp y a vdd vdd sg13_lv_pmos w=[dict get $driver pmos]u l=[dict get $driver l]u" \
        "xn y a vss vss sg13_lv_nmos w=[dict get $driver nmos]u l=[dict get $driver l]u" \
        ".ends" \
        "" \
        "vvdd vdd 0 {vdd}" \
        "vvdr vdr 0 {vdd}" \
        "vvrf vrf 0 {vdd}" \
        "vvss vss 0 0" \
        "vck cki 0 pulse({vdd*(1-ck0)} {vdd*ck0} {ckat-rmp/2} {rmp} {rmp} {ckhi-rmp} {ckper})" \
        "vd di 0 pulse({vdd*(1-d0)} {vdd*d0} {dat-rmp/2} {rmp} {rmp} {dhi-rmp} {dper})" \
        "xdck cki ck vdr vss irloop_driver" \
        "xdd di d vdr vss irloop_driver" \
        "xrck cki ckr vrf vss irloop_driver" \
        "xrd di dr vrf vss irloop_driver" \
        "xdut $nodes $cell" \
        "cload q 0 {cl}" \
        ".ic v(xdut.[string tolower $storage])={xic}" \
        "" \
        ".control"]
    lappend lines {*}[declarations $plan]
    lappend lines "echo BEGIN $cell $corner $set"
    lappend lines {*}[control $plan $probe]
    lappend lines "echo DONE" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# vectors that live across trials are made before the first tran, so
# that destroy all keeps them
proc ::irloop::measure::declarations {plan} {
    set names {x stop dat from after tck tdd tq qfrom qback qend crossed ok pass dq ckq
        n k j best bx bdq dqmin side lo hi refq found worst want at settle moved
        pulse dev fails sk dk last level leak qlevel edut edrv eref qa qb qhigh qlow
        half whole high}
    set lines [lmap name $names {format "let %s = 0" $name}]
    set points [dict get $plan points]
    lappend lines "let sx = vector($points) * 0" "let sdq = vector($points) * 0" "let sok = vector($points) * 0"
    return $lines
}

proc ::irloop::measure::control {plan probe} {
    dict with plan {}
    set lines {}
    foreach edge {rise fall} {
        if {"scan" ni $parts} {
            break
        }
        set old [expr {$edge eq "rise" ? 0 : 1}]
        lappend lines "" "* $edge" {*}[levels $plan $old $old $cl]
        lappend lines {*}[reference $plan $edge ref $probe]
        lappend lines {*}[scan $plan $edge]
        if {"setup" in $parts} {
            lappend lines {*}[setup $plan $edge]
        }
        if {"liberty" in $parts} {
            lappend lines "alterparam cl = [num $heavy]"
            lappend lines {*}[reference $plan $edge libref {}]
            lappend lines {*}[liberty $plan $edge]
        }
    }

    # a hold is named by the late change of D: on a rising one the cell
    # captures a 0, over a stored 1 and over a stored 0
    foreach edge {rise fall} {
        if {"hold" ni $parts} {
            break
        }
        set late [expr {$edge eq "rise" ? 1 : 0}]
        foreach stored [list $late [expr {1 - $late}]] {
            lappend lines "" "* hold $edge, Q stored at $stored" {*}[levels $plan [expr {1 - $late}] $stored $light]
            lappend lines {*}[hold $plan $edge $stored]
        }
    }
    if {"leakage" in $parts} {
        lappend lines {*}[leakage $plan]
    }
    if {"energy" in $parts} {
        lappend lines {*}[energy $plan]
    }
    if {"toggle" in $parts} {
        lappend lines {*}[toggle $plan]
    }
    return $lines
}

# D starting at D0 with Q stored, one clock edge, and the load
proc ::irloop::measure::levels {plan d0 stored load} {
    variable edge_at
    return [list \
        "alterparam d0 = $d0" \
        "alterparam xic = [num [expr {(1 - $stored) * [dict get $plan vdd]}]]" \
        "alterparam ckat = ${edge_at}n" "alterparam ckhi = 100n" "alterparam ckper = 200n" \
        "alterparam dhi = 100n" "alterparam dper = 200n" "alterparam ck0 = 0" \
        "alterparam cl = [num $load]"]
}

# one capture: D from its old value to the new one X ahead of the
# clock edge at the drivers' inputs; sets tck, tdd, tq, crossed, ok, dq
# and ckq, and runs EXTRA before the waveforms go
proc ::irloop::measure::capture {plan edge {extra {}}} {
    variable swing
    variable ramp
    variable edge_at
    variable step
    dict with plan {}
    set half [num [expr {$vdd / 2.0}]]
    set tail [num [expr {(0.6 + 25e12 * $cl_now) * $k * 1e-9}]]
    if {$edge eq "rise"} {
        lassign {max min > >= rise} far back beyond kept direction
        set final "qend >= [num [expr {(1 - $swing) * $vdd}]]"
    } else {
        lassign {min max < <= fall} far back beyond kept direction
        set final "qend <= [num [expr {$swing * $vdd}]]"
    }
    set tc [num [expr {$edge_at * 1e-9}]]
    set lines [list \
        "let stop = $tc + $tail" \
        "if x < 0" "let stop = $tc - x + $tail" "end" \
        "let dat = $tc - x" \
        "alterparam dat = \$&dat" \
        "reset" \
        "tran 2p \$&stop 0 ${step}n" \
        "meas tran m_tck when v(ck)=$half rise=1" \
        "meas tran m_tdd when v(d)=$half $direction=1" \
        "let tck = m_tck" "let tdd = m_tdd" \
        "let from = tck - [num [expr {$ramp * 1e-9}]]" \
        "if tdd < tck" "let from = tdd - [num [expr {$ramp * 1e-9}]]" "end" \
        "meas tran m_qfrom find v(q) at=\$&from" \
        "let qfrom = m_qfrom" \
        "meas tran m_qfar $far v(q) from=\$&from to=\$&stop" \
        "let qback = m_qfar" \
        "let crossed = 0" "let tq = 0" \
        "if m_qfar $beyond $half" \
        "meas tran m_tq when v(q)=$half $direction=1 td=\$&from" \
        "let tq = m_tq" "let crossed = 1" \
        "let after = tq + 20e-12" \
        "if after < stop" \
        "meas tran m_qback $back v(q) from=\$&after to=\$&stop" \
        "let qback = m_qback" \
        "end" \
        "end" \
        "let after = stop - 1e-12" \
        "meas tran m_qend find v(q) at=\$&after" \
        "let qend = m_qend" \
        "let ok = 0" \
        "if crossed = 1 & qback $kept $half & $final" "let ok = 1" "end" \
        "let dq = tq - tdd" "let ckq = tq - tck"]
    lappend lines {*}$extra "destroy all"
    return $lines
}

proc ::irloop::measure::trial_line {search edge} {
    return "echo TRIAL $search $edge \$&x \$&tck \$&tdd \$&crossed \$&tq \$&qfrom \$&qback \$&qend \$&pass"
}

proc ::irloop::measure::stop_line {search edge why} {
    return [list "echo STOP $search $edge $why" "quit"]
}

# the net whose pulse opens the latch for a capture on EDGE, and whether
# it is active high or low; PROBE is one net, active high on both edges,
# or a dict of edge and {net active}
proc ::irloop::measure::pulse_net {probe edge} {
    if {[llength $probe] == 1} {
        return [list $probe high]
    }
    if {![dict exists $probe $edge]} {
        ::irloop::fail "measure: the topology names no pulse for a $edge capture"
    }
    lassign [dict get $probe $edge] name active
    if {$active ni {high low}} {
        ::irloop::fail "measure: pulse $name is active '$active', not high or low"
    }
    return [list $name $active]
}

# CK-Q with D settled, and the width of the pulse on PROBE
proc ::irloop::measure::reference {plan edge search probe} {
    variable settled
    set half [num [expr {[dict get $plan vdd] / 2.0}]]
    set extra {}
    if {$probe ne ""} {
        lassign [pulse_net $probe $edge] name active
        set net v(xdut.[string tolower $name])
        if {$active eq "high"} {
            set extra [list \
                "let pulse = 0" \
                "meas tran m_pmax max $net from=\$&tck to=\$&stop" \
                "if m_pmax > $half" \
                "meas tran m_pup when $net=$half rise=1 td=\$&from" \
                "meas tran m_pdown when $net=$half fall=1 td=\$&from" \
                "let pulse = m_pdown - m_pup" \
                "end"]
        } else {
            set extra [list \
                "let pulse = 0" \
                "meas tran m_pmin min $net from=\$&tck to=\$&stop" \
                "if m_pmin < $half" \
                "meas tran m_pdown when $net=$half fall=1 td=\$&from" \
                "meas tran m_pup when $net=$half rise=1 td=\$&from" \
                "let pulse = m_pup - m_pdown" \
                "end"]
        }
    }
    dict set plan cl_now [expr {$search eq "libref" ? [dict get $plan heavy] : [dict get $plan cl]}]
    set lines [list "let x = [num [expr {$settled * 1e-9}]]"]
    lappend lines {*}[capture $plan $edge $extra]
    lappend lines "let pass = ok" [trial_line $search $edge]
    if {$probe ne ""} {
        lappend lines "echo PULSE $edge \$&pulse"
    }
    lappend lines "if ok = 0" {*}[stop_line $search $edge nocapture] "end"
    if {$search eq "libref"} {
        lappend lines "let refq = ckq"
    }
    return $lines
}

# coarse scan from early to late data, stopped at the first miss after a
# capture, then a refinement about the least D-Q
proc ::irloop::measure::scan {plan edge} {
    dict set plan cl_now [dict get $plan cl]
    dict with plan {}
    set lines [list \
        "let n = 0" "let found = 0" "let x = [num [expr {$top * 1e-9}]]" \
        "while n < $points"]
    lappend lines {*}[capture $plan $edge]
    lappend lines "let pass = ok" [trial_line scan $edge] \
        "let sx\[n\] = x" "let sok\[n\] = ok" "let sdq\[n\] = dq" \
        "let n = n + 1" \
        "if ok = 1" "let found = 1" "end" \
        "if ok = 0 & found = 1" "break" "end" \
        "let x = x - [num [expr {$scan_step * 1e-9}]]" \
        "end" \
        "if found = 0" {*}[stop_line scan $edge nocapture] "end" \
        "let last = sok\[n - 1\]" \
        "if last = 1" {*}[stop_line scan $edge nomiss] "end"

    # the least D-Q, the earlier point on a tie
    lappend lines "let best = -1" "let k = 0" "while k < n" \
        "let sk = sok\[k\]" "let dk = sdq\[k\]" \
        "if sk = 1" \
        "if best < 0" "let best = k" "let bdq = dk" "end" \
        "if dk < bdq" "let best = k" "let bdq = dk" "end" \
        "end" \
        "let k = k + 1" "end" \
        "if best = 0" {*}[stop_line scan $edge earliest] "end" \
        "let bx = sx\[best\]"

    lappend lines "let side = [num [expr {$scan_step * 0.5e-9}]]" "let j = 0" "while j < $refine_steps" \
        "let moved = bx" "let k = -1" "while k < 2" \
        "let x = bx + k * side"
    lappend lines {*}[capture $plan $edge]
    lappend lines "let pass = ok" [trial_line refine $edge] \
        "if ok = 1 & dq < bdq" "let bdq = dq" "let moved = x" "end" \
        "let k = k + 2" "end" \
        "let bx = moved" "let side = side / 2" "let j = j + 1" "end" \
        "let dqmin = bdq"
    return $lines
}

# the datasheet setup: bisection between the first scan point past the
# least D-Q that misses the 10 % and the point before it
proc ::irloop::measure::setup {plan edge} {
    variable dq_share
    dict set plan cl_now [dict get $plan cl]
    dict with plan {}
    set limit "[num [expr {1.0 + $dq_share}]] * dqmin"
    set lines [list "let k = best + 1" "let fails = -1" "while k < n" \
        "let sk = sok\[k\]" "let dk = sdq\[k\]" \
        "if fails < 0" \
        "if sk = 0 | dk > $limit" "let fails = k" "end" \
        "end" \
        "let k = k + 1" "end" \
        "if fails < 0" {*}[stop_line setup $edge bracket] "end" \
        "let lo = sx\[fails\]" "let hi = sx\[fails - 1\]" \
        "let dk = sdq\[fails - 1\]" \
        "if dk > $limit" {*}[stop_line setup $edge bracket] "end" \
        "let j = 0" "while j < $setup_steps" \
        "let x = (lo + hi) / 2"]
    lappend lines {*}[capture $plan $edge]
    lappend lines "let pass = 0" "if ok = 1 & dq <= $limit" "let pass = 1" "end" \
        [trial_line setup $edge] \
        "if pass = 1" "let hi = x" "else" "let lo = x" "end" \
        "let j = j + 1" "end"
    return $lines
}

# a bisection whose ends are tried first: the upper must pass and the
# lower must miss, or the search stops
proc ::irloop::measure::bisection {search edge low high steps body} {
    set lines [list "let lo = $low" "let hi = $high" "let j = 0" "while j < [expr {$steps + 2}]" \
        "if j = 0" "let x = hi" "end" "if j = 1" "let x = lo" "end" \
        "if j > 1" "let x = (lo + hi) / 2" "end"]
    lappend lines {*}$body
    lappend lines \
        "if j = 0 & pass = 0" {*}[stop_line $search $edge bracket] "end" \
        "if j = 1 & pass = 1" {*}[stop_line $search $edge bracket] "end" \
        "if j > 1" "if pass = 1" "let hi = x" "else" "let lo = x" "end" "end" \
        "let j = j + 1" "end"
    return $lines
}

# the Liberty setup at max_capacitance: CK-Q within 5 % of its settled
# value, between the scan's first point and its last, missed, point
proc ::irloop::measure::liberty {plan edge} {
    variable ckq_share
    dict set plan cl_now [dict get $plan heavy]
    set limit "[num [expr {1.0 + $ckq_share}]] * refq"
    set body [capture $plan $edge]
    lappend body "let pass = 0" "if ok = 1 & ckq <= $limit" "let pass = 1" "end" \
        [trial_line liberty $edge]
    return [bisection liberty $edge "sx\[n - 1\]" "sx\[0\]" [dict get $plan liberty_steps] $body]
}

# hold: D holds the value to capture until X after the edge, then
# changes by EDGE; Q, stored at STORED, must settle within the swing of
# the captured value and stay there
proc ::irloop::measure::hold {plan edge stored} {
    variable swing
    variable edge_at
    variable step
    variable ramp
    dict with plan {}
    set half [num [expr {$vdd / 2.0}]]
    set tail [num [expr {(0.6 + 25e12 * $light) * $k * 1e-9}]]
    set tc [num [expr {$edge_at * 1e-9}]]
    if {$edge eq "rise"} {
        set level [num [expr {$swing * $vdd}]]
        lassign {min max fall <=} far worst_of direction beyond
        set rail 0
    } else {
        set level [num [expr {(1 - $swing) * $vdd}]]
        lassign {max min rise >=} far worst_of direction beyond
        set rail $vdd
    }
    set body [list \
        "let stop = $tc + $tail" \
        "if x > 0" "let stop = $tc + x + $tail" "end" \
        "let dat = $tc + x" \
        "alterparam dat = \$&dat" \
        "reset" \
        "tran 2p \$&stop 0 ${step}n" \
        "meas tran m_tck when v(ck)=$half rise=1" \
        "meas tran m_tdd when v(d)=$half $edge=1" \
        "let tck = m_tck" "let tdd = m_tdd" \
        "let from = tck - [num [expr {$ramp * 1e-9}]]" \
        "meas tran m_qfrom find v(q) at=\$&from" \
        "if abs(m_qfrom - [num [expr {$stored * $vdd}]]) > [num [expr {$swing * $vdd}]]" \
        {*}[stop_line hold $edge unstored] "end" \
        "meas tran m_qfar $far v(q) from=\$&from to=\$&stop" \
        "let crossed = 0" "let settle = 0" "let qback = m_qfar" \
        "if m_qfrom $beyond $level" \
        "let settle = from" "let crossed = 1" \
        "meas tran m_qkept $worst_of v(q) from=\$&from to=\$&stop" \
        "let qback = m_qkept" \
        "else" \
        "if m_qfar $beyond $level" \
        "meas tran m_settle when v(q)=$level $direction=1 td=\$&from" \
        "let settle = m_settle" "let crossed = 1" \
        "let after = settle + 5e-12" \
        "if after < stop" \
        "meas tran m_qback $worst_of v(q) from=\$&after to=\$&stop" \
        "let qback = m_qback" \
        "end" \
        "end" \
        "end" \
        "let moved = abs(qback - $rail)" \
        "let pass = 0" \
        "if crossed = 1 & moved <= [num [expr {$swing * $vdd}]]" "let pass = 1" "end" \
        "echo HOLD $edge $stored \$&x \$&tck \$&tdd \$&crossed \$&settle \$&qback \$&pass" \
        "destroy all"]
    return [bisection hold $edge [num [expr {$hold_low * 1e-9}]] [num [expr {$hold_high * 1e-9}]] $hold_steps $body]
}

# leakage at every CK, D and stored value, each from its own bias point
proc ::irloop::measure::leakage {plan} {
    set vdd [dict get $plan vdd]
    return [list "" "* leakage" \
        "alterparam ckat = 1u" "alterparam dat = 1u" "alterparam cl = [num [dict get $plan cl]]" \
        "foreach qv 0 1" \
        "let level = $vdd * (1 - \$qv)" \
        "alterparam xic = \$&level" \
        "foreach cv 0 1" \
        "alterparam ck0 = \$cv" \
        "foreach dv 0 1" \
        "alterparam d0 = \$dv" \
        "reset" \
        "tran 10p 1n 0 50p" \
        "meas tran m_leak avg i(vvdd) from=0.5n to=1n" \
        "meas tran m_level find v(q) at=1n" \
        "let leak = -m_leak" \
        "let qlevel = m_level" \
        "echo LEAK \$cv \$dv \$qv \$&leak \$&qlevel" \
        "destroy all" \
        "end" "end" "end" \
        "alterparam ck0 = 0" "alterparam d0 = 0"]
}

# energy over 32 cycles of a 2 ns clock, D a square wave whose half
# period is 32/N cycles, so every pattern holds as many rises as falls
proc ::irloop::measure::energy {plan} {
    variable period
    variable cycles
    dict with plan {}
    set start [expr {$period + 0.25}]
    set end [expr {$start + $cycles * $period}]
    set lines [list "" "* energy" \
        "alterparam cl = [num $cl]" "alterparam d0 = 0" "alterparam xic = $vdd" "alterparam ck0 = 0" \
        "alterparam ckat = [num [expr {$period / 2.0}]]n" "alterparam ckhi = [num [expr {$period / 2.0}]]n" \
        "alterparam ckper = [num $period]n" \
        "alterparam dat = [num [expr {$start + 0.25}]]n"]
    lappend lines "foreach changes $changes" \
        "let half = [num [expr {$cycles * $period * 1e-9}]] / \$changes" \
        "let whole = 2 * half" \
        "alterparam dhi = \$&half" "alterparam dper = \$&whole" \
        "reset" \
        "tran 2p [num $end]n 0 20p" \
        "meas tran m_dut integ i(vvdd) from=[num $start]n to=[num $end]n" \
        "meas tran m_drv integ i(vvdr) from=[num $start]n to=[num $end]n" \
        "meas tran m_ref integ i(vvrf) from=[num $start]n to=[num $end]n" \
        "meas tran m_qa find v(q) at=[num $start]n" \
        "meas tran m_qb find v(q) at=[num $end]n" \
        "meas tran m_qhigh max v(q) from=[num $start]n to=[num $end]n" \
        "meas tran m_qlow min v(q) from=[num $start]n to=[num $end]n" \
        "let edut = m_dut" "let edrv = m_drv" "let eref = m_ref" \
        "let qa = m_qa" "let qb = m_qb" "let qhigh = m_qhigh" "let qlow = m_qlow" \
        "echo ENERGY \$changes \$&edut \$&edrv \$&eref \$&qa \$&qb \$&qhigh \$&qlow" \
        "destroy all" \
        "end"
    return $lines
}

# toggle: D changes a quarter period before every rising CK, so Q must
# hold each new value before the next edge. The trials judge settled
# levels only, so they keep a 10 ps step.
proc ::irloop::measure::toggle {plan} {
    variable swing
    dict with plan {}
    set t0 1e-9
    set body [list \
        "alterparam ckat = [num $t0]" \
        "let high = x / 2" "alterparam ckhi = \$&high" "alterparam ckper = \$&x" \
        "let dat = [num $t0] - x / 4" "alterparam dat = \$&dat" \
        "alterparam dhi = \$&x" "let whole = 2 * x" "alterparam dper = \$&whole" \
        "let stop = [num $t0] + $toggle_cycles * x + 20e-12" \
        "reset" \
        "tran 2p \$&stop 0 10p" \
        "let worst = 0" "let want = $vdd" "let k = 1" \
        "while k <= $toggle_cycles" \
        "let at = [num $t0] + k * x" \
        "meas tran m_q find v(q) at=\$&at" \
        "let dev = abs(m_q - want)" \
        "if dev > worst" "let worst = dev" "end" \
        "let want = $vdd - want" \
        "let k = k + 1" "end" \
        "let pass = 0" \
        "if worst <= [num [expr {$swing * $vdd}]]" "let pass = 1" "end" \
        "echo TOGGLE \$&x \$&worst \$&pass" \
        "destroy all"]
    set lines [list "" "* toggle" "alterparam cl = [num $cl]" "alterparam d0 = 0" "alterparam xic = $vdd" \
        "alterparam ck0 = 0"]
    lappend lines {*}[bisection toggle - [num [expr {$toggle_low * 1e-9}]] [num [expr {$toggle_high * 1e-9}]] \
        $toggle_steps $body]
    return $lines
}

# reading the log

proc ::irloop::measure::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# the protocol lines of a log, each checked field by field
proc ::irloop::measure::read_log {text where} {
    set problem [::irloop::ngspice_problem $text]
    if {$problem ne ""} {
        ::irloop::fail "measure $where: ngspice reported '$problem'"
    }
    set shapes {
        BEGIN  {cell corner set}
        TRIAL  {search edge x tck tdd crossed tq qfrom qback qend pass}
        PULSE  {edge width}
        HOLD   {edge stored x tck tdd crossed settle qback pass}
        TOGGLE {x worst pass}
        ENERGY {changes edut edrv eref qa qb qhigh qlow}
        LEAK   {ck d q leak level}
        STOP   {search edge why}
        DONE   {}
    }
    set words_only {cell corner set search edge why}
    set log [dict create begin {} done 0 stop {} trials {} pulses {} holds {} toggles {} energy {} leak {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {![dict exists $shapes $key]} {
            continue
        }
        if {[dict get $log done]} {
            ::irloop::fail "measure $where: a line after DONE: '[string trim $line]'"
        }
        set names [dict get $shapes $key]
        if {[llength $words] != [llength $names] + 1} {
            ::irloop::fail "measure $where: unparsed line '[string trim $line]'"
        }
        set record [dict create]
        foreach name $names word [lrange $words 1 end] {
            if {$name ni $words_only && ![is_number $word]} {
                ::irloop::fail "measure $where: unparsed line '[string trim $line]'"
            }
            dict set record $name $word
        }
        switch -- $key {
            BEGIN  { dict set log begin $record }
            DONE   { dict set log done 1 }
            STOP   { dict set log stop $record }
            TRIAL  { dict lappend log trials $record }
            PULSE  { dict set log pulses [dict get $record edge] [dict get $record width] }
            HOLD   { dict lappend log holds $record }
            TOGGLE { dict lappend log toggles $record }
            ENERGY { dict lappend log energy $record }
            LEAK   { dict lappend log leak $record }
        }
    }
    if {[dict get $log begin] eq {}} {
        ::irloop::fail "measure $where: the log holds no measurement"
    }
    if {[dict get $log stop] eq {} && ![dict get $log done]} {
        ::irloop::fail "measure $where: ngspice stopped before the end of the measurement"
    }
    return $log
}

# the lines of a log that the reader takes, for test cases and reports
proc ::irloop::measure::protocol {cell corner set text} {
    set lines [list "* protocol lines of irloop::measure $cell at $corner ($set set), taken from run.log"]
    foreach line [split $text \n] {
        if {[regexp {^(BEGIN|TRIAL|PULSE|HOLD|TOGGLE|ENERGY|LEAK|STOP|DONE)\M} $line]} {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# verdicts

proc ::irloop::measure::captured {plan edge trial} {
    variable swing
    set vdd [dict get $plan vdd]
    set half [expr {$vdd / 2.0}]
    if {![dict get $trial crossed]} {
        return 0
    }
    set qback [dict get $trial qback]
    set qend [dict get $trial qend]
    if {$edge eq "rise"} {
        return [expr {$qback >= $half && $qend >= (1 - $swing) * $vdd}]
    }
    return [expr {$qback <= $half && $qend <= $swing * $vdd}]
}

# Q must still hold the old value when the first of the edges arrives
proc ::irloop::measure::held_before {plan edge trial where} {
    variable swing
    set vdd [dict get $plan vdd]
    set old [expr {$edge eq "rise" ? 0.0 : $vdd}]
    if {abs([dict get $trial qfrom] - $old) > $swing * $vdd} {
        ::irloop::fail "measure $where: Q left its old value before the edges at x = [dict get $trial x]"
    }
}

proc ::irloop::measure::within_dq {plan edge trial dqmin} {
    variable dq_share
    if {![captured $plan $edge $trial]} {
        return 0
    }
    return [expr {[dq $trial] <= (1.0 + $dq_share) * $dqmin}]
}

proc ::irloop::measure::within_ckq {plan edge trial reference} {
    variable ckq_share
    if {![captured $plan $edge $trial]} {
        return 0
    }
    return [expr {[ckq $trial] <= (1.0 + $ckq_share) * $reference}]
}

proc ::irloop::measure::held {plan edge trial} {
    variable swing
    set vdd [dict get $plan vdd]
    set rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
    return [expr {[dict get $trial crossed] && abs([dict get $trial qback] - $rail) <= $swing * $vdd}]
}

proc ::irloop::measure::toggled {plan trial} {
    variable swing
    return [expr {[dict get $trial worst] <= $swing * [dict get $plan vdd]}]
}

proc ::irloop::measure::dq {trial} {
    return [expr {[dict get $trial tq] - [dict get $trial tdd]}]
}

proc ::irloop::measure::ckq {trial} {
    return [expr {[dict get $trial tq] - [dict get $trial tck]}]
}

proc ::irloop::measure::ckd {trial} {
    return [expr {[dict get $trial tck] - [dict get $trial tdd]}]
}

# a trial that ngspice steered on must get the same verdict here
proc ::irloop::measure::agree {where trial verdict} {
    if {[dict get $trial pass] != $verdict} {
        ::irloop::fail "measure $where: ngspice and irloop judge the trial at x = [dict get $trial x] differently"
    }
}

proc ::irloop::measure::trials {log search edge} {
    set found {}
    foreach trial [dict get $log trials] {
        if {[dict get $trial search] eq $search && [dict get $trial edge] eq $edge} {
            lappend found $trial
        }
    }
    return $found
}

# the least X that passes, from judged trials {x pass trial}: every miss
# must lie below every pass, and the two closest no further apart than
# RESOLUTION
proc ::irloop::measure::least_pass {judged resolution where} {
    set pass {}
    set miss {}
    foreach item $judged {
        lassign $item x verdict trial
        if {$verdict} {
            if {$pass eq {} || $x < [lindex $pass 0]} {
                set pass [list $x $trial]
            }
        } elseif {$miss eq {} || $x > [lindex $miss 0]} {
            set miss [list $x $trial]
        }
    }
    if {$pass eq {} || $miss eq {}} {
        ::irloop::fail "measure $where: the search's bracket does not hold the answer"
    }
    if {[lindex $miss 0] >= [lindex $pass 0]} {
        ::irloop::fail "measure $where: a miss at [num [lindex $miss 0]] lies above a pass at [num [lindex $pass 0]]"
    }
    # ngspice echoes six digits, so each end may be off by half of the last
    set rounding [expr {1e-5 * max(abs([lindex $pass 0]), abs([lindex $miss 0]))}]
    if {[lindex $pass 0] - [lindex $miss 0] > $resolution * 1.001 + $rounding} {
        ::irloop::fail "measure $where: the search ended [num [expr {[lindex $pass 0] - [lindex $miss 0]}]] s short of its resolution"
    }
    return [lindex $pass 1]
}

# figures

proc ::irloop::measure::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ::irloop::measure::sense {edge} {
    return [expr {$edge eq "rise" ? "rising" : "falling"}]
}

# the one trial with D settled of SEARCH, judged
proc ::irloop::measure::settled {plan log search edge where} {
    set found [trials $log $search $edge]
    if {[llength $found] != 1} {
        ::irloop::fail "measure $where: [llength $found] $search trials with D settled, not one"
    }
    set trial [lindex $found 0]
    agree $where $trial [captured $plan $edge $trial]
    return $trial
}

proc ::irloop::measure::edge_figures {plan log edge} {
    dict with plan {}
    set where "$cell at $corner ($edge D)"
    set figures [dict create]

    # CK-Q with D settled, and the pulse
    set reference [settled $plan $log ref $edge $where]
    if {![dict get $reference pass]} {
        return [list rejected "no capture of a [sense $edge] D at $corner"]
    }
    dict set figures ckq [ckq $reference]
    if {[dict exists $log pulses $edge]} {
        dict set figures pulse [dict get $log pulses $edge]
    }

    # setup characteristic
    set scan [trials $log scan $edge]
    set refine [trials $log refine $edge]
    if {![llength $scan]} {
        ::irloop::fail "measure $where: no scan trials"
    }
    if {abs([dict get [lindex $scan 0] x] - $top * 1e-9) > 1e-15} {
        ::irloop::fail "measure $where: the scan starts at [dict get [lindex $scan 0] x], not at its top"
    }
    set last {}
    foreach trial $scan {
        if {$last ne {} && [dict get $trial x] >= $last} {
            ::irloop::fail "measure $where: the scan's data does not move later point by point"
        }
        set last [dict get $trial x]
    }
    if {[llength $refine] != 2 * $refine_steps && [dict get $log stop] eq {}} {
        ::irloop::fail "measure $where: [llength $refine] refinement trials, not [expr {2 * $refine_steps}]"
    }
    set best {}
    set index 0
    set curve {}
    foreach trial [concat $scan $refine] {
        held_before $plan $edge $trial $where
        set ok [captured $plan $edge $trial]
        agree $where $trial $ok
        if {$ok} {
            lappend curve [list [ckd $trial] [dq $trial]]
            if {$best eq {} || [dq $trial] < [dq $best]} {
                set best $trial
                set best_index $index
            }
        }
        incr index
    }
    if {$best eq {}} {
        return [list rejected "no capture of a [sense $edge] D at $corner"]
    }
    if {[captured $plan $edge [lindex $scan end]]} {
        ::irloop::fail "measure $where: the scan ended on a capture, so it holds no miss"
    }
    if {$best_index == 0} {
        return [list rejected "no defined minimum D-Q of a [sense $edge] D at $corner"]
    }
    set dqmin [dq $best]
    dict set figures dq_min $dqmin
    dict set figures ckd_at_min [ckd $best]
    dict set figures curve [lsort -real -index 0 $curve]

    # datasheet setup
    if {"setup" in $parts} {
        set judged {}
        set searched [trials $log setup $edge]
        if {[llength $searched] != $setup_steps} {
            ::irloop::fail "measure $where: [llength $searched] setup trials, not $setup_steps"
        }
        foreach trial $searched {
            set verdict [within_dq $plan $edge $trial $dqmin]
            agree $where $trial $verdict
            lappend judged [list [dict get $trial x] $verdict $trial]
        }
        foreach trial [concat $scan $refine] {
            if {[dict get $trial x] <= [dict get $best x]} {
                lappend judged [list [dict get $trial x] [within_dq $plan $edge $trial $dqmin] $trial]
            }
        }
        set found [least_pass $judged [expr {$scan_step * 1e-9 / (1 << $setup_steps)}] "$where datasheet setup"]
        dict set figures setup [ckd $found]
    }

    # Liberty setup at max_capacitance
    if {"liberty" in $parts} {
        set reference [settled $plan $log libref $edge $where]
        if {![dict get $reference pass]} {
            return [list rejected "no capture of a [sense $edge] D with\
                [format %.4g [expr {$heavy * 1e15}]] fF on Q at $corner"]
        }
        set searched [trials $log liberty $edge]
        set judged [judge_all $plan $edge $searched [expr {$liberty_steps + 2}] "$where Liberty setup" \
            [list within_ckq $plan $edge] [ckq $reference]]
        set span [expr {[dict get [lindex $searched 0] x] - [dict get [lindex $searched 1] x]}]
        set found [least_pass $judged [expr {$span / (1 << $liberty_steps)}] "$where Liberty setup"]
        dict set figures setup_liberty [ckd $found]
    }

    return [list figures $figures]
}

# hold at the lightest load, named by D's late change: the later of Q
# stored at the other value and at the captured one
proc ::irloop::measure::hold_figure {plan log edge} {
    dict with plan {}
    set captured [expr {$edge eq "rise" ? 0 : 1}]
    set worst {}
    foreach stored [list [expr {1 - $captured}] $captured] {
        set where "$cell at $corner (hold, D [sense $edge], Q stored at $stored)"
        set searched {}
        foreach trial [dict get $log holds] {
            if {[dict get $trial edge] eq $edge && [dict get $trial stored] == $stored} {
                lappend searched $trial
            }
        }
        set judged [judge_all $plan $edge $searched [expr {$hold_steps + 2}] $where [list held $plan $edge]]
        set found [least_pass $judged [expr {($hold_high - $hold_low) * 1e-9 / (1 << $hold_steps)}] $where]
        set hold [expr {-[ckd $found]}]
        if {$worst eq {} || $hold > $worst} {
            set worst $hold
        }
    }
    return $worst
}

# judges every trial of a bisection with JUDGE (a command prefix that
# takes the trial, and ARGS after it)
proc ::irloop::measure::judge_all {plan edge searched count where judge args} {
    if {[llength $searched] != $count} {
        ::irloop::fail "measure $where: [llength $searched] trials, not $count"
    }
    set judged {}
    foreach trial $searched {
        set verdict [{*}$judge $trial {*}$args]
        agree $where $trial $verdict
        lappend judged [list [dict get $trial x] $verdict $trial]
    }
    return $judged
}

proc ::irloop::measure::leakage_figure {plan log} {
    variable swing
    set vdd [dict get $plan vdd]
    set where "[dict get $plan cell] at [dict get $plan corner] leakage"
    set seen [dict create]
    set sum 0.0
    foreach record [dict get $log leak] {
        set state [dict get $record ck][dict get $record d][dict get $record q]
        if {![regexp {^[01]{3}$} $state] || [dict exists $seen $state]} {
            ::irloop::fail "measure $where: state $state twice or unknown"
        }
        dict set seen $state 1
        if {abs([dict get $record level] - [dict get $record q] * $vdd) > $swing * $vdd} {
            ::irloop::fail "measure $where: Q lost its value in state CK=[dict get $record ck] D=[dict get $record d] Q=[dict get $record q]"
        }
        set sum [expr {$sum + [dict get $record leak]}]
    }
    if {[dict size $seen] != 8} {
        ::irloop::fail "measure $where: [dict size $seen] of 8 states"
    }
    return [expr {$vdd * $sum / 8.0}]
}

# energy per cycle (J) at each count of changes, less the drivers alone
# and the leakage
proc ::irloop::measure::energy_figures {plan log leakage} {
    variable swing
    variable cycles
    variable period
    set vdd [dict get $plan vdd]
    set where "[dict get $plan cell] at [dict get $plan corner] energy"
    set energy [dict create]
    foreach record [dict get $log energy] {
        set changes [dict get $record changes]
        if {abs([dict get $record qa]) > $swing * $vdd || abs([dict get $record qb]) > $swing * $vdd
                || [dict get $record qhigh] < (1 - $swing) * $vdd} {
            ::irloop::fail "measure $where: Q did not follow D at $changes changes"
        }
        set drawn [expr {-$vdd * ([dict get $record edut] + [dict get $record edrv] - [dict get $record eref])}]
        dict set energy $changes [expr {$drawn / $cycles - $leakage * $period * 1e-9}]
    }
    foreach changes [dict get $plan changes] {
        if {![dict exists $energy $changes]} {
            ::irloop::fail "measure $where: no run at $changes changes"
        }
    }
    return $energy
}

proc ::irloop::measure::toggle_figure {plan log} {
    set where "[dict get $plan cell] at [dict get $plan corner] toggle rate"
    set steps [dict get $plan toggle_steps]
    set searched [dict get $log toggles]
    set judged [judge_all $plan - $searched [expr {$steps + 2}] $where [list toggled $plan]]
    set span [expr {([dict get $plan toggle_high] - [dict get $plan toggle_low]) * 1e-9}]
    set found [least_pass $judged [expr {$span / (1 << $steps)}] $where]
    return [expr {1.0 / [dict get $found x]}]
}

# the figures of one corner from its log, or {rejected REASON}
proc ::irloop::measure::figures {plan text} {
    dict with plan {}
    set where "$cell at $corner"
    set log [read_log $text $where]
    if {[dict get $log begin cell] ne $cell || [dict get $log begin corner] ne $corner} {
        ::irloop::fail "measure $where: the log is of [dict get $log begin cell] at [dict get $log begin corner]"
    }
    if {[dict get $log begin set] ne $set} {
        ::irloop::fail "measure $where: the log holds the [dict get $log begin set] set, not the $set set"
    }
    set stop [dict get $log stop]
    if {$stop ne {} && [dict get $stop why] ni {nocapture earliest}} {
        set names {bracket "the search's bracket does not hold the answer" nomiss "the scan never missed a capture"
            unstored "Q did not hold its stored value up to the edge"}
        set why [dict get $stop why]
        if {[dict exists $names $why]} {
            set why [dict get $names $why]
        }
        ::irloop::fail "measure $where: [dict get $stop search] [dict get $stop edge]: $why"
    }

    set result [dict create load_fF [format %.4g [expr {$cl * 1e15}]]]
    set both {}
    foreach edge {rise fall} {
        if {"scan" ni $parts} {
            break
        }
        lassign [edge_figures $plan $log $edge] kind value
        if {$kind eq "rejected"} {
            return [list rejected $value]
        }
        dict set both $edge $value
    }
    foreach edge {rise fall} {
        if {"hold" in $parts} {
            dict set both $edge hold [hold_figure $plan $log $edge]
        }
    }
    if {$stop ne {}} {
        ::irloop::fail "measure $where: ngspice stopped at [dict get $stop search] [dict get $stop edge] ([dict get $stop why]), which the trials do not show"
    }

    if {"liberty" in $parts} {
        dict set result liberty_load_fF [format %.4g [expr {$heavy * 1e15}]]
    }
    if {"hold" in $parts} {
        dict set result hold_load_fF [format %.4g [expr {$light * 1e15}]]
    }

    # the worse of rising and falling data
    foreach key {dq_min ckq setup setup_liberty hold} {
        if {![dict exists $both rise $key]} {
            continue
        }
        set rise [dict get $both rise $key]
        set fall [dict get $both fall $key]
        dict set result ${key}_ps [ps [expr {max($rise, $fall)}]]
        dict set result ${key}_rise_ps [ps $rise]
        dict set result ${key}_fall_ps [ps $fall]
    }
    foreach edge {rise fall} {
        if {"scan" ni $parts} {
            break
        }
        dict set result ckd_at_min_${edge}_ps [ps [dict get $both $edge ckd_at_min]]
        if {[dict exists $both $edge pulse]} {
            dict set result pulse_${edge}_ps [ps [dict get $both $edge pulse]]
        }
        set points {}
        foreach point [dict get $both $edge curve] {
            lappend points [ps [lindex $point 0]] [ps [lindex $point 1]]
        }
        dict set result curve_${edge}_ps $points
    }
    if {"leakage" in $parts} {
        set leakage [leakage_figure $plan $log]
        dict set result leakage_pW [format %.4g [expr {$leakage * 1e12}]]
    }
    if {"energy" in $parts} {
        set energy {}
        dict for {changes joules} [energy_figures $plan $log $leakage] {
            lappend energy [activity $changes] [format %.4g [expr {$joules * 1e15}]]
        }
        dict set result energy_fJ $energy
    }
    if {"toggle" in $parts} {
        dict set result toggle_GHz [format %.4f [expr {[toggle_figure $plan $log] * 1e-9}]]
    }
    return [list figures $result]
}

# data activity in percent from changes in 32 cycles
proc ::irloop::measure::activity {changes} {
    variable cycles
    return [format %g [expr {100.0 * $changes / $cycles}]]
}

# area from the cell boundary that Magic keeps as FIXED_BBOX, in units
# of 0.01 um scaled by the file's magscale
proc ::irloop::measure::area {layout} {
    if {![file readable $layout]} {
        ::irloop::fail "measure: no layout $layout for the area"
    }
    set text [::irloop::read_file $layout]
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x0 y0 x1 y1]} {
        ::irloop::fail "measure: $layout has no cell boundary"
    }
    set unit 0.01
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $text -> times per]} {
        set unit [expr {0.01 * $times / double($per)}]
    }
    return [format %.4f [expr {($x1 - $x0) * ($y1 - $y0) * $unit * $unit}]]
}

# running

# the .subckt ports of CELL in NETLIST, which must be the topology's
proc ::irloop::measure::ports {cell netlist space} {
    if {![file readable $netlist]} {
        ::irloop::fail "measure: no netlist $netlist"
    }
    if {[file size $netlist] == 0} {
        ::irloop::fail "measure: the netlist $netlist is empty"
    }
    set ports {}
    foreach line [split [::irloop::read_file $netlist] \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> words]} {
            set ports [regexp -all -inline {\S+} $words]
            break
        }
    }
    if {![llength $ports]} {
        ::irloop::fail "measure: $netlist holds no subcircuit $cell"
    }
    set wanted [dict keys [${space}::ports]]
    set upper [lmap port $ports {string toupper $port}]
    foreach port $wanted {
        if {$port ni $upper} {
            ::irloop::fail "measure: the subcircuit $cell in $netlist has no port $port"
        }
    }
    if {[llength $upper] != [llength $wanted]} {
        ::irloop::fail "measure: the subcircuit $cell in $netlist has ports $ports, not [join $wanted { }]"
    }
    return $upper
}

# runs every {corner folder} at most JOBS at a time; returns corner ->
# {log seconds}
proc ::irloop::measure::run_all {runs jobs} {
    variable pending
    variable running 0
    variable results [dict create]
    set pending $runs
    global env
    set env(PDK) $::irloop::kit
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending corner folder]
            set env(SPICE_USERINIT_DIR) $folder
            # the run times itself, because Magic may see the end late
            set script {start=$(date +%s%N); ngspice -b deck.sp > run.log 2>&1; status=$?}
            append script {; echo $((($(date +%s%N) - start) / 1000000)) > run.ms; exit $status}
            set command [list sh -c "cd '$folder' && $script"]
            set pipe [open |$command r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::irloop::measure::finished $pipe $corner $folder]
            incr running
        }
        vwait ::irloop::measure::running
    }
    return $results
}

proc ::irloop::measure::finished {pipe corner folder} {
    variable running
    variable results
    set status [::irloop::pipe_status $pipe]
    if {$status < 0} {
        return
    }
    set log [file join $folder run.log]
    set text [expr {[file exists $log] ? [::irloop::read_file $log] : ""}]
    set seconds 0.0
    set timer [file join $folder run.ms]
    if {[file exists $timer] && [string is integer -strict [string trim [::irloop::read_file $timer]]]} {
        set seconds [expr {[string trim [::irloop::read_file $timer]] / 1000.0}]
    }
    dict set results $corner [dict create log $text status $status seconds $seconds]
    incr running -1
}

proc ::irloop::measure {cell args} {
    set netlist [file join $::irloop::home build extracted $cell.spice]
    set layout [file join $::irloop::home cells $cell $cell.mag]
    set corners {typ slow}
    set load {}
    set set full
    set dir [file join $::irloop::home build irloop $cell measure]
    set jobs {}
    foreach {option value} $args {
        switch -- $option {
            -netlist { set netlist $value }
            -layout  { set layout $value }
            -corners { set corners $value }
            -load    { set load $value }
            -set     { set set $value }
            -dir     { set dir [file normalize $value] }
            -jobs    { set jobs $value }
            default  { ::irloop::fail "measure: unknown option $option" }
        }
    }
    if {[llength $args] % 2} {
        ::irloop::fail "measure: option [lindex $args end] has no value"
    }
    check_kit
    set space [topology::for_cell $cell]
    set model [${space}::model]
    if {[dict get $model kind] ne "ff" || [dict get $model clocked_on] ne "CK" || [dict get $model next_state] ne "D"} {
        ::irloop::fail "measure: $cell is not a latch clocked on CK with data D"
    }
    set storage [topology::storage $space]
    if {$storage ni [${space}::probes]} {
        ::irloop::fail "measure: $cell has no labelled storage node $storage"
    }
    set probe [expr {[info commands ${space}::pulse] ne "" ? [${space}::pulse] : ""}]
    if {$load eq {}} {
        set load [expr {16 * [effort::drive $cell]}]
        if {![catch {record::read $cell} record] && [dict exists $record start load]} {
            set load [dict get $record start load]
        }
    }
    if {![llength $corners]} {
        ::irloop::fail "measure: no corners"
    }
    # a candidate's metric is measured at the first corner only, and its
    # rejection set is the hold there and capture and hold at the others
    switch -- $set {
        full    { set sets {full full} }
        metric  { set sets {first {}} }
        reject  { set sets {hold candidate} }
        default { ::irloop::fail "measure: unknown set '$set' (full, metric or reject)" }
    }
    if {$set eq "metric"} {
        set corners [lrange $corners 0 0]
    }
    if {$jobs eq {}} {
        set jobs [llength $corners]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::irloop::fail "measure: -jobs must be a count above zero, not '$jobs'"
    }
    set plans [dict create]
    foreach corner $corners {
        set plan [measure::plan $cell $corner $load [lindex $sets [expr {[dict size $plans] > 0}]]]
        dict set plans [dict get $plan corner] $plan
    }
    set netlist [file normalize $netlist]
    set ports [measure::ports $cell $netlist $space]
    set area [measure::area $layout]
    if {[auto_execok ngspice] eq ""} {
        ::irloop::fail "measure: ngspice is not on the PATH"
    }

    set runs {}
    dict for {corner plan} $plans {
        set folder [file join $dir $corner]
        file delete -force $folder
        file mkdir $folder
        spiceinit $folder
        write_file [file join $folder deck.sp] [measure::deck $plan $netlist $ports $probe $storage]
        lappend runs $corner $folder
    }
    set logs [measure::run_all $runs $jobs]

    set result [dict create]
    dict for {corner plan} $plans {
        set run [dict get $logs $corner]
        set text [dict get $run log]
        write_file [file join $dir $corner protocol.log] [measure::protocol $cell $corner $set $text]
        if {[dict get $run status] && ![string match "*\nDONE*" $text] && ![string match "*\nSTOP *" $text]} {
            ::irloop::fail "measure $cell at $corner: ngspice stopped early ([lindex [split [string trim $text] \n] end])"
        }
        lassign [measure::figures $plan $text] kind figures
        if {$kind eq "rejected"} {
            dict set result $corner [dict create rejected $figures seconds [dict get $run seconds]]
            continue
        }
        dict set figures area_um2 $area
        dict set figures seconds [format %.1f [dict get $run seconds]]
        dict set result $corner $figures
        puts [format "irloop: measured %s at %s (%s set) in %.1f s" $cell $corner $set [dict get $run seconds]]
    }
    return $result
}
