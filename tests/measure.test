package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop

set cases [file join $root tests cases measure]
set layout [file join $root cells TGPL_X1 TGPL_X1.mag]
set extracted [file join $root build extracted TGPL_X1.spice]

# recorded logs and their plans
set plans {
    typ_full       {typ full}
    slow_full      {slow full}
    typ_candidate  {typ first}
    slow_candidate {slow candidate}
}

proc recorded {name} {
    ::irloop::read_file [file join $::cases TGPL_X1_$name.txt]
}

proc plan {name} {
    lassign [dict get $::plans $name] corner set
    ::irloop::measure::plan TGPL_X1 $corner 16 $set
}

proc read_as {name text} {
    ::irloop::measure::figures [plan $name] $text
}

proc figure {result key} {
    dict get [lindex $result 1] $key
}

# rising, falling and worse value of a worse-of figure
proc both {result key} {
    list [figure $result ${key}_rise_ps] [figure $result ${key}_fall_ps] [figure $result ${key}_ps]
}

# the error of SCRIPT, which must be one line from irloop
proc refusal {script} {
    if {[catch {uplevel 1 $script} message] != 1} {
        return "no error, returned: $message"
    }
    if {[llength [split $message \n]] != 1} {
        return "more than one line: $message"
    }
    return $message
}

# log editing
set fields {
    TRIAL  {search edge x tck tdd crossed tq qfrom qback qend pass}
    HOLD   {edge stored x tck tdd crossed settle qback pass}
    TOGGLE {x worst pass}
    ENERGY {changes edut edrv eref qa qb qhigh qlow}
    LEAK   {ck d q current level}
}

proc words {line} {
    regexp -all -inline {\S+} $line
}

proc matching {text prefix} {
    set found {}
    set index 0
    foreach line [split $text \n] {
        if {[lrange [words $line] 0 [llength $prefix]-1] eq $prefix} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# the line number in TEXT of line WHICH (0, 1, ... or end) of those
# beginning with the words of PREFIX
proc locate {text prefix which} {
    set at [lindex [matching $text $prefix] $which]
    if {$at eq ""} {
        error "no line '$prefix' at $which"
    }
    return $at
}

proc line {text prefix which} {
    lindex [split $text \n] [locate $text $prefix $which]
}

proc rewrite {text prefix which replacement} {
    set at [locate $text $prefix $which]
    join [lreplace [split $text \n] $at $at {*}$replacement] \n
}

proc drop {text prefix {which 0}} {
    rewrite $text $prefix $which {}
}

# TEXT up to and with the line named
proc cut {text prefix which} {
    join [lrange [split $text \n] 0 [locate $text $prefix $which]] \n
}

proc position {keyword name} {
    set index [lsearch -exact [dict get $::fields $keyword] $name]
    if {$index < 0} {
        error "no field $name in $keyword"
    }
    expr {$index + 1}
}

proc field {text prefix which name} {
    set found [words [line $text $prefix $which]]
    lindex $found [position [lindex $found 0] $name]
}

# TEXT with fields of one line set, as NAME VALUE pairs
proc edit {text prefix which args} {
    set found [words [line $text $prefix $which]]
    foreach {name value} $args {
        lset found [position [lindex $found 0] $name] $value
    }
    rewrite $text $prefix $which [list [join $found]]
}

# TEXT with field NAME of every line of PREFIX moved by SECONDS
proc shift {text prefix name seconds} {
    set count [llength [matching $text $prefix]]
    for {set which 0} {$which < $count} {incr which} {
        set moved [format %.6g [expr {[field $text $prefix $which $name] + $seconds}]]
        set text [edit $text $prefix $which $name $moved]
    }
    return $text
}

# recorded runs
test measure-typ-full {the recorded typ run gives its figures and no toggle rate} -body {
    set result [read_as typ_full [recorded typ_full]]
    list [lindex $result 0] [figure $result dq_min_ps] [figure $result setup_ps] [figure $result hold_ps] \
        [figure $result setup_liberty_ps] [figure $result ckd_at_min_rise_ps] [figure $result pulse_fall_ps] \
        [figure $result leakage_pW] [figure $result energy_fJ] [dict exists [lindex $result 1] toggle_GHz]
} -result {figures 160.96 -271.86 406.51 -73.41 -218.17 357.88 309.1 {6.25 50.73 12.5 52.67 25 56.55 50 64.33 100 79.87} 0}

test measure-slow-full {the recorded slow run gives its figures and the toggle rate} -body {
    set result [read_as slow_full [recorded slow_full]]
    list [lindex $result 0] [figure $result dq_min_ps] [figure $result setup_ps] [figure $result hold_ps] \
        [figure $result hold_fall_ps] [figure $result leakage_pW] [figure $result toggle_GHz]
} -result {figures 260.56 -458.97 684.16 571.19 1649 1.1295}

test measure-typ-first {the first corner of a candidate gives D-Q, energy at 25 % and leakage} -body {
    set figures [lindex [read_as typ_candidate [recorded typ_candidate]] 1]
    list [dict get $figures dq_min_ps] [dict get $figures ckq_ps] [dict get $figures energy_fJ] \
        [dict get $figures leakage_pW] [dict exists $figures setup_ps] [dict exists $figures hold_ps]
} -result {319.43 390.28 {25 45.99} 155.5 0 0}

test measure-slow-candidate {a later corner of a candidate gives D-Q and hold only} -body {
    set figures [lindex [read_as slow_candidate [recorded slow_candidate]] 1]
    list [dict get $figures dq_min_ps] [dict get $figures hold_ps] [dict get $figures hold_load_fF] \
        [dict exists $figures energy_fJ] [dict exists $figures leakage_pW] [dict exists $figures setup_ps]
} -result {260.56 684.16 0.5 0 0 0}

test measure-plan-parts {each set measures its own parts, the toggle rate only at slow} -body {
    lmap {corner set} {typ full slow full typ first slow candidate typ hold} {
        dict get [::irloop::measure::plan TGPL_X1 $corner 16 $set] parts
    }
} -result {{scan setup liberty hold energy leakage} {scan setup liberty hold energy leakage toggle} {scan energy leakage} {scan hold} hold}

# worse of rising and falling D
test measure-worse-recorded {in the recorded run falling D is the worse but for CK-Q and the hold} -body {
    set result [read_as typ_full [recorded typ_full]]
    lmap key {dq_min ckq setup setup_liberty hold} {both $result $key}
} -result {{139.12 160.96 160.96} {255.64 248.77 255.64} {-367.05 -271.86 -271.86} {-126.86 -73.41 -73.41} {406.51 342.02 406.51}}

test measure-worse-dq-rise {Q 150 ps later after a rising D sets the minimum D-Q, and 100 ps later the CK-Q} -body {
    set text [recorded typ_candidate]
    set text [shift $text {TRIAL scan rise} tq 150e-12]
    set text [shift $text {TRIAL refine rise} tq 150e-12]
    set text [shift $text {TRIAL ref rise} tq 100e-12]
    set result [read_as typ_candidate $text]
    list [both $result dq_min] [both $result ckq]
} -result {{368.85 319.43 368.85} {449.07 390.28 449.07}}

test measure-worse-setup-rise {a rising D that must come 200 ps earlier sets both setups} -body {
    set text [recorded typ_full]
    set text [shift $text {TRIAL setup rise} tck 200e-12]
    set text [shift $text {TRIAL liberty rise} tdd -200e-12]
    set result [read_as typ_full $text]
    list [both $result setup] [both $result setup_liberty]
} -result {{-167.05 -271.86 -167.05} {73.14 -73.41 73.14}}

test measure-worse-hold-fall {a falling D that must stay 100 ps longer sets the hold} -body {
    both [read_as typ_full [shift [recorded typ_full] {HOLD fall} tdd 100e-12]] hold
} -result {406.51 442.02 442.02}

# holds over both stored values
test measure-hold-other-later {holds 50 ps later with Q stored at the other value set both holds} -body {
    set text [shift [recorded typ_full] {HOLD rise 1} tdd 50e-12]
    both [read_as typ_full [shift $text {HOLD fall 0} tdd 50e-12]] hold
} -result {456.51 392.02 456.51}

test measure-hold-same-later {holds 50 ps later with Q stored at the captured value set both holds} -body {
    set text [shift [recorded typ_full] {HOLD rise 0} tdd 50e-12]
    both [read_as typ_full [shift $text {HOLD fall 1} tdd 50e-12]] hold
} -result {455.46 391.54 455.46}

test measure-hold-stored-missing {a log without the rising hold trials over Q stored at 0 stops with one line} -body {
    set lines [lsearch -all -inline -not -glob [split [recorded typ_full] \n] {HOLD rise 0 *}]
    refusal {read_as typ_full [join $lines \n]}
} -result {irloop: measure TGPL_X1 at typ (hold, D rising, Q stored at 0): 0 trials, not 13}

# least D-Q over the scan
proc two_points {first second} {
    set text [recorded typ_candidate]
    foreach which {9 10} dq [list $first $second] {
        set tdd [field $text {TRIAL scan rise} $which tdd]
        set text [edit $text {TRIAL scan rise} $which tq [format %.6g [expr {$tdd + $dq * 1e-12}]]]
    }
    set figures [lindex [read_as typ_candidate $text] 1]
    list [dict get $figures dq_min_rise_ps] [dict get $figures ckd_at_min_rise_ps]
}

test measure-least-earlier {of two neighbouring points the earlier D with the lesser D-Q is the minimum} -body {
    two_points 200 201
} -result {200.00 -194.70}

test measure-least-later {of two neighbouring points the later D with the lesser D-Q is the minimum} -body {
    two_points 201 200
} -result {200.00 -244.84}

test measure-least-tie {of two neighbouring points with equal D-Q the earlier trial is the minimum} -body {
    set equal [expr {(1.62419e-9 - 1.42419e-9) == (1.67433e-9 - 1.47433e-9)}]
    list $equal {*}[two_points 200 200]
} -result {1 200.00 -194.70}

test measure-least-first {a minimum at the first scan point is no defined minimum} -body {
    set text [recorded typ_candidate]
    set tdd [field $text {TRIAL scan rise} 0 tdd]
    read_as typ_candidate [edit $text {TRIAL scan rise} 0 tq [format %.6g [expr {$tdd + 150e-12}]]]
} -result {rejected {no defined minimum D-Q of a rising D at typ}}

test measure-scan-no-miss {a scan that ends on a capture stops} -body {
    refusal {read_as typ_candidate [drop [recorded typ_candidate] {TRIAL scan rise} end]}
} -result {irloop: measure TGPL_X1 at typ (rise D): the scan ended on a capture, so it holds no miss}

# limits, one trial moved
# the last trial of each bisection lies next to the answer, so it may pass
# or miss without upsetting the search's order or resolution
proc near_dq {share pass} {
    set text [recorded typ_full]
    set least [expr {[figure [read_as typ_full $text] dq_min_rise_ps] * 1e-12}]
    set tdd [field $text {TRIAL setup rise} end tdd]
    edit $text {TRIAL setup rise} end tq [format %.6g [expr {$tdd + (1 + $share) * $least}]] pass $pass
}

proc near_ckq {share pass} {
    set text [recorded typ_full]
    set reference [expr {[field $text {TRIAL libref rise} 0 tq] - [field $text {TRIAL libref rise} 0 tck]}]
    set tck [field $text {TRIAL liberty rise} end tck]
    edit $text {TRIAL liberty rise} end tq [format %.6g [expr {$tck + (1 + $share) * $reference}]] pass $pass
}

# the recorded holds of both senses come from Q stored at the other
# value, so that search's last trial is the one moved
proc near_hold {edge share pass} {
    set moved [expr {$share * 1.2}]
    set qback [format %.6g [expr {$edge eq "rise" ? $moved : 1.2 - $moved}]]
    set other [expr {$edge eq "rise" ? 1 : 0}]
    edit [recorded typ_full] [list HOLD $edge $other] end qback $qback pass $pass
}

proc near_toggle {share pass} {
    edit [recorded slow_full] TOGGLE end worst [format %.6g [expr {$share * 1.08}]] pass $pass
}

test measure-dq-inside {D-Q 9.9 % over the minimum passes the datasheet setup} -body {
    figure [read_as typ_full [near_dq 0.099 1]] setup_rise_ps
} -result -367.82

test measure-dq-outside {D-Q 10.1 % over the minimum misses the datasheet setup} -body {
    figure [read_as typ_full [near_dq 0.101 0]] setup_rise_ps
} -result -367.05

test measure-ckq-inside {CK-Q 4.9 % over the settled one passes the Liberty setup} -body {
    figure [read_as typ_full [near_ckq 0.049 1]] setup_liberty_rise_ps
} -result -127.48

test measure-ckq-outside {CK-Q 5.1 % over the settled one misses the Liberty setup} -body {
    figure [read_as typ_full [near_ckq 0.051 0]] setup_liberty_rise_ps
} -result -126.86

test measure-hold-rise-inside {Q 9.9 % off ground after a rising D holds} -body {
    figure [read_as typ_full [near_hold rise 0.099 1]] hold_rise_ps
} -result 405.98

test measure-hold-rise-outside {Q 10.1 % off ground after a rising D does not hold} -body {
    figure [read_as typ_full [near_hold rise 0.101 0]] hold_rise_ps
} -result 406.51

test measure-hold-fall-inside {Q 9.9 % under the supply after a falling D holds} -body {
    figure [read_as typ_full [near_hold fall 0.099 1]] hold_fall_ps
} -result 342.02

test measure-hold-fall-outside {Q 10.1 % under the supply after a falling D does not hold} -body {
    figure [read_as typ_full [near_hold fall 0.101 0]] hold_fall_ps
} -result 342.56

test measure-hold-rail {after a rising D the captured value is 0, so Q near the supply does not hold} -body {
    refusal {read_as typ_full [edit [recorded typ_full] {HOLD rise 0} end qback 1.0812 pass 1]}
} -result {irloop: measure TGPL_X1 at typ (hold, D rising, Q stored at 0): ngspice and irloop judge the trial at x = 4.0542E-10 differently}

test measure-toggle-inside {Q 9.9 % off its value at the edges still toggles} -body {
    figure [read_as slow_full [near_toggle 0.099 1]] toggle_GHz
} -result 1.1295

test measure-toggle-outside {Q 10.1 % off its value at the edges no longer toggles} -body {
    figure [read_as slow_full [near_toggle 0.101 0]] toggle_GHz
} -result 1.1260

# printed pass against the verdict here
foreach {name recording script where x} {
    dq-inside      typ_full  {near_dq 0.099 0}        {typ (rise D)}                            -3.67969E-10
    dq-outside     typ_full  {near_dq 0.101 1}        {typ (rise D)}                            -3.67969E-10
    ckq-inside     typ_full  {near_ckq 0.049 0}       {typ (rise D) Liberty setup}              -1.28955E-10
    ckq-outside    typ_full  {near_ckq 0.051 1}       {typ (rise D) Liberty setup}              -1.28955E-10
    hold-inside    typ_full  {near_hold fall 0.099 0} {typ (hold, D falling, Q stored at 0)}    3.39893E-10
    hold-outside   typ_full  {near_hold rise 0.101 1} {typ (hold, D rising, Q stored at 1)}     4.06494E-10
    toggle-inside  slow_full {near_toggle 0.099 0}    {slow toggle rate}                        8.85313E-10
    toggle-outside slow_full {near_toggle 0.101 1}    {slow toggle rate}                        8.85313E-10
} {
    test measure-disagree-$name "a printed pass against the verdict at $name stops" -body {
        refusal {read_as $recording [eval $script]}
    } -result "irloop: measure TGPL_X1 at $where: ngspice and irloop judge the trial at x = $x differently"
}

# verdicts
foreach {name edge trial expected} {
    rise-inside    rise {crossed 1 qback 0.9 qend 1.0812} 1
    rise-outside   rise {crossed 1 qback 0.9 qend 1.0788} 0
    rise-back      rise {crossed 1 qback 0.59 qend 1.2}   0
    rise-uncrossed rise {crossed 0 qback 1.2 qend 1.2}    0
    fall-inside    fall {crossed 1 qback 0.3 qend 0.1188} 1
    fall-outside   fall {crossed 1 qback 0.3 qend 0.1212} 0
    fall-back      fall {crossed 1 qback 0.61 qend 0}     0
} {
    test measure-captured-$name "capture of a $edge D: $trial" -body {
        ::irloop::measure::captured [plan typ_full] $edge $trial
    } -result $expected
}

foreach {name script expected} {
    dq-inside       {within_dq $typ rise {crossed 1 qback 1.2 qend 1.2 tdd 1e-9 tq 1.2198e-9} 200e-12} 1
    dq-outside      {within_dq $typ rise {crossed 1 qback 1.2 qend 1.2 tdd 1e-9 tq 1.2202e-9} 200e-12} 0
    dq-uncaptured   {within_dq $typ rise {crossed 0 qback 0 qend 0 tdd 1e-9 tq 1.1e-9} 200e-12} 0
    ckq-inside      {within_ckq $typ rise {crossed 1 qback 1.2 qend 1.2 tck 1e-9 tq 1.5245e-9} 500e-12} 1
    ckq-outside     {within_ckq $typ rise {crossed 1 qback 1.2 qend 1.2 tck 1e-9 tq 1.5255e-9} 500e-12} 0
    ckq-uncaptured  {within_ckq $typ fall {crossed 1 qback 1.2 qend 1.2 tck 1e-9 tq 1.1e-9} 500e-12} 0
    held-inside     {held $typ rise {crossed 1 qback 0.1188}} 1
    held-outside    {held $typ rise {crossed 1 qback 0.1212}} 0
    held-rail       {held $typ rise {crossed 1 qback 1.2}} 0
    held-uncrossed  {held $typ rise {crossed 0 qback 0}} 0
    held-fall       {held $typ fall {crossed 1 qback 1.0812}} 1
    toggled-inside  {toggled $slow {worst 0.10692}} 1
    toggled-outside {toggled $slow {worst 0.10908}} 0
} {
    test measure-verdict-$name "$script gives $expected" -setup {
        set typ [plan typ_full]
        set slow [plan slow_full]
    } -body {
        eval ::irloop::measure::$script
    } -result $expected
}

# bisections
proc judged {pairs} {
    lmap {x verdict} $pairs {list $x $verdict [dict create x $x]}
}

test measure-bisection-found {the least pass within the resolution is the answer} -body {
    ::irloop::measure::least_pass [judged {1e-10 0 1.5e-10 1 2e-10 1 0.5e-10 0}] 0.5e-10 here
} -result {x 1.5e-10}

test measure-bisection-order {the trials' order does not move the answer} -body {
    ::irloop::measure::least_pass [judged {2e-10 1 0.5e-10 0 1.5e-10 1 1e-10 0}] 0.5e-10 here
} -result {x 1.5e-10}

foreach {name pairs message} {
    all-pass   {1e-10 1 1.5e-10 1 2e-10 1}    {the search's bracket does not hold the answer}
    all-miss   {1e-10 0 1.5e-10 0 2e-10 0}    {the search's bracket does not hold the answer}
    miss-above {1e-10 1 1.5e-10 0 2e-10 1}    {a miss at 1.5e-10 lies above a pass at 1e-10}
    miss-equal {1e-10 0 1.5e-10 0 1.5e-10 1}  {a miss at 1.5e-10 lies above a pass at 1.5e-10}
    gap        {1e-10 0 2e-10 1}              {the search ended 1e-10 s short of its resolution}
} {
    test measure-bisection-$name "a bisection with $name stops" -body {
        refusal {::irloop::measure::least_pass [judged $pairs] 0.5e-10 here}
    } -result "irloop: measure here: $message"
}

# stops
test measure-stop-bracket {a setup search whose bracket failed stops} -body {
    set text [cut [recorded typ_full] {TRIAL refine rise} end]
    refusal {read_as typ_full "$text\nSTOP setup rise bracket\n"}
} -result {irloop: measure TGPL_X1 at typ: setup rise: the search's bracket does not hold the answer}

test measure-stop-nomiss {a scan that never missed stops} -body {
    set text [cut [drop [recorded typ_full] {TRIAL scan rise} end] {TRIAL scan rise} end]
    refusal {read_as typ_full "$text\nSTOP scan rise nomiss\n"}
} -result {irloop: measure TGPL_X1 at typ: scan rise: the scan never missed a capture}

test measure-stop-unstored {a hold whose Q left its stored value before the edge stops} -body {
    set text [cut [recorded typ_full] {HOLD rise 1} 1]
    refusal {read_as typ_full "$text\nSTOP hold rise unstored\n"}
} -result {irloop: measure TGPL_X1 at typ: hold rise: Q did not hold its stored value up to the edge}

test measure-stop-reference {a settled D that is never captured rejects the cell} -body {
    read_as typ_full [::irloop::read_file [file join $cases TGPL_X1_typ_nocapture.txt]]
} -result {rejected {no capture of a rising D at typ}}

test measure-stop-scan {a scan without a capture rejects the cell} -body {
    set text [cut [recorded typ_full] {PULSE rise} 0]
    for {set n 0} {$n < 40} {incr n} {
        set x [expr {2.5e-10 - $n * 5e-11}]
        set tdd [expr {1.22949e-9 - $x}]
        append text "\nTRIAL scan rise [format %.6g $x] 1.22949E-09 [format %.6g $tdd] 0 0 7.13906E-08 0.21 0.002 0"
    }
    read_as typ_full "$text\nSTOP scan rise nocapture\n"
} -result {rejected {no capture of a rising D at typ}}

test measure-stop-earliest {a minimum at the first scan point rejects the cell} -body {
    set text [recorded typ_candidate]
    set tdd [field $text {TRIAL scan rise} 0 tdd]
    set text [edit $text {TRIAL scan rise} 0 tq [format %.6g [expr {$tdd + 150e-12}]]]
    read_as typ_candidate "[cut $text {TRIAL scan rise} end]\nSTOP scan rise earliest\n"
} -result {rejected {no defined minimum D-Q of a rising D at typ}}

test measure-stop-libref {a settled D not captured at max_capacitance rejects the cell} -body {
    set text [cut [recorded typ_full] {TRIAL libref rise} 0]
    set text [edit $text {TRIAL libref rise} 0 crossed 0 tq 0 qback 0.21 qend 0.002 pass 0]
    read_as typ_full "$text\nSTOP libref rise nocapture\n"
} -match glob -result {rejected *}

test measure-set-mismatch {a full log read as a candidate's first corner stops} -body {
    refusal {read_as typ_candidate [recorded typ_full]}
} -result {irloop: measure TGPL_X1 at typ: the log holds the full set, not the first set}

test measure-stop-unseen {a stop that the trials do not show stops} -body {
    set text [rewrite [recorded typ_candidate] DONE 0 {{STOP scan fall earliest} DONE}]
    refusal {read_as typ_candidate $text}
} -result {irloop: measure TGPL_X1 at typ: ngspice stopped at scan fall (earliest), which the trials do not show}

# missing and garbled output
set typ_full [recorded typ_full]
foreach {name script message} {
    empty        {string cat ""}
    {TGPL_X1 at typ: the log holds no measurement}
    no-begin     {drop $typ_full BEGIN}
    {TGPL_X1 at typ: the log holds no measurement}
    no-done      {drop $typ_full DONE}
    {TGPL_X1 at typ: ngspice stopped before the end of the measurement}
    truncated    {cut $typ_full {TRIAL setup fall} 2}
    {TGPL_X1 at typ: ngspice stopped before the end of the measurement}
    short-trial  {rewrite $typ_full {TRIAL scan fall} 3 [list [lrange [words [line $typ_full {TRIAL scan fall} 3]] 0 end-1]]}
    {TGPL_X1 at typ: unparsed line 'TRIAL scan fall 1E-10 1.2316E-09 1.13376E-09 1 1.47792E-09 1.20005 0.360694 1.61247E-05'}
    nan          {edit $typ_full {TRIAL scan rise} 4 tq nan}
    {TGPL_X1 at typ: unparsed line 'TRIAL scan rise 5E-11 1.23093E-09 1.18154E-09 1 nan -4.98722E-05 0.915375 1.2 1'}
    dots         {edit $typ_full {HOLD fall} 2 qback 1.2.3}
    {TGPL_X1 at typ: unparsed line 'HOLD fall 0 4.5E-10 1.23148E-09 1.68381E-09 1 1.46995E-09 1.2.3 1'}
    stored-word  {edit $typ_full {HOLD rise} 0 stored one}
    {TGPL_X1 at typ: unparsed line 'HOLD rise one 1E-09 1.23149E-09 2.23148E-09 1 1.45641E-09 0.0308899 1'}
    error-line   {rewrite $typ_full BEGIN 0 {{BEGIN TGPL_X1 typ full} {Error: no such vector m_tq}}}
    {TGPL_X1 at typ: ngspice reported 'Error: no such vector m_tq'}
    timestep     {rewrite $typ_full DONE 0 {{doAnalyses: TRAN:  Timestep too small; time = 1.2e-09} DONE}}
    {TGPL_X1 at typ: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09'}
    no-energy    {drop $typ_full {ENERGY 16}}
    {TGPL_X1 at typ energy: no run at 16 changes}
    seven-states {drop $typ_full {LEAK 1 0 1}}
    {TGPL_X1 at typ leakage: 7 of 8 states}
    twice        {rewrite $typ_full {LEAK 1 0 1} 0 {{LEAK 1 0 0 1.28568E-10 7.13906E-08}}}
    {TGPL_X1 at typ leakage: state 100 twice or unknown}
    lost-value   {rewrite $typ_full {LEAK 1 0 1} 0 {{LEAK 1 0 1 1.05105E-10}}}
    {TGPL_X1 at typ: unparsed line 'LEAK 1 0 1 1.05105E-10'}
    lost-level   {edit $typ_full {LEAK 1 0 1} 0 level 1.0788}
    {TGPL_X1 at typ leakage: Q lost its value in state CK=1 D=0 Q=1}
    after-done   {string cat $typ_full "TRIAL ref rise 1E-09 1 1 1 1 1 1 1 1\n"}
    {TGPL_X1 at typ: a line after DONE: 'TRIAL ref rise 1E-09 1 1 1 1 1 1 1 1'}
    other-corner {recorded slow_full}
    {TGPL_X1 at typ: the log is of TGPL_X1 at slow}
    other-cell   {rewrite $typ_full BEGIN 0 {{BEGIN TGPL_X4 typ full}}}
    {TGPL_X1 at typ: the log is of TGPL_X4 at typ}
} {
    test measure-log-$name "a log with $name stops with one line" -body {
        refusal {read_as typ_full [eval $script]}
    } -result "irloop: measure $message"
}

# the command on bad input
proc fake_path {name {script {}}} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach tool {sh date} {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    if {$script ne {}} {
        set ngspice [file join $folder ngspice]
        ::irloop::write_file $ngspice "#!/bin/sh\n$script\n"
        file attributes $ngspice -permissions 0755
    }
    return $folder
}

# auto_execok keeps what it found under the old PATH, so its memory is
# dropped on every change
proc with_path {folder script} {
    global env auto_execs
    set saved $env(PATH)
    set env(PATH) $folder
    array unset auto_execs
    try {
        uplevel 1 $script
    } finally {
        set env(PATH) $saved
        array unset auto_execs
    }
}

proc quiet {args} {
    rename ::puts ::puts_real
    proc ::puts {args} {}
    try {
        uplevel 1 $args
    } finally {
        rename ::puts {}
        rename ::puts_real ::puts
    }
}

proc measure_typ {args} {
    quiet irloop::measure TGPL_X1 -layout $::layout -corners typ -load 16 \
        -dir [file join [temporaryDirectory] measure_runs] {*}$args
}

set empty [file join [temporaryDirectory] TGPL_X1_empty.spice]
close [open $empty w]
set without_q [file join $cases TGPL_X1_without_q.spice]
set nowhere [file join [temporaryDirectory] no_such_folder TGPL_X1.spice]

foreach {name arguments message} {
    corner     {-corners nokit_corner -netlist $extracted} {measure: unknown corner 'nokit_corner'}
    no-netlist {-netlist $nowhere}                        {measure: no netlist */no_such_folder/TGPL_X1.spice}
    empty      {-netlist $empty}                          {measure: the netlist */TGPL_X1_empty.spice is empty}
    no-port    {-netlist $without_q}                      {measure: the subcircuit TGPL_X1 in */TGPL_X1_without_q.spice has no port Q}
    zero       {-netlist $extracted -load 0}              {measure: the load must be a count of minimum inverters above zero, not '0'}
    negative   {-netlist $extracted -load -1}             {measure: the load must be a count of minimum inverters above zero, not '-1'}
    set        {-netlist $extracted -set first}           {measure: unknown set 'first' (full, metric or reject)}
    jobs       {-netlist $extracted -jobs 0}              {measure: -jobs must be a count above zero, not '0'}
} {
    test measure-input-$name "measure refuses $name input with one line" -body {
        refusal {measure_typ {*}[subst $arguments]}
    } -match glob -result "irloop: $message"
}

test measure-no-ngspice {measure without ngspice on the PATH stops before any run} -body {
    set folder [fake_path bare_path]
    with_path $folder {
        refusal {measure_typ -netlist $extracted -dir [file join [temporaryDirectory] measure_bare]}
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] bare_path]
} -result {irloop: measure: ngspice is not on the PATH}

set begin "echo 'BEGIN TGPL_X1 typ full'\necho 'TRIAL ref rise 1E-09 1.22949E-09 2.24275E-10 1 1.57856E-09 7.09171E-08 0.754362 1.2 1'"

test measure-ngspice-quits {an ngspice that ends after one trial with status 0 stops} -body {
    set folder [fake_path quits_path "$begin\nexit 0"]
    with_path $folder {
        refusal {measure_typ -netlist $extracted}
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] quits_path]
} -result {irloop: measure TGPL_X1 at typ: ngspice stopped before the end of the measurement}

test measure-ngspice-fails {an ngspice that ends after one trial with status 1 stops} -body {
    set folder [fake_path fails_path "$begin\nexit 1"]
    with_path $folder {
        refusal {measure_typ -netlist $extracted}
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] fails_path]
} -result {irloop: measure TGPL_X1 at typ: ngspice stopped early (TRIAL ref rise 1E-09 1.22949E-09 2.24275E-10 1 1.57856E-09 7.09171E-08 0.754362 1.2 1)}

test measure-ngspice-replay {an ngspice that replays the recorded log gives its figures and the area} -body {
    set log [file join $cases TGPL_X1_typ_full.txt]
    set folder [fake_path replay_path "[lindex [auto_execok cat] 0] '$log'"]
    set result [with_path $folder {measure_typ -netlist $extracted}]
    set run [file join [temporaryDirectory] measure_runs typ]
    list [dict keys $result] [dict get $result typ dq_min_ps] [dict get $result typ area_um2] \
        [file exists [file join $run deck.sp]] [file exists [file join $run protocol.log]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] replay_path]
} -result {typ 160.96 65.3184 1 1}

# report on bad input
foreach {name arguments message} {
    corner     {-corners nokit_corner}          {report: unknown corner 'nokit_corner'}
    measured   {-corners nokit_corner -load 16} {report: unknown corner 'nokit_corner'}
    no-netlist {-netlist $nowhere}              {measure: no netlist */no_such_folder/TGPL_X1.spice}
    empty      {-netlist $empty}                {measure: the netlist */TGPL_X1_empty.spice is empty}
    no-port    {-netlist $without_q}            {measure: the subcircuit TGPL_X1 in */TGPL_X1_without_q.spice has no port Q}
    zero       {-load 0}                        {measure: the load must be a count of minimum inverters above zero, not '0'}
    negative   {-load -1}                       {measure: the load must be a count of minimum inverters above zero, not '-1'}
    odd        {-corners}                       {report: option -corners has no value}
} {
    test measure-report-$name "report refuses $name input with one line" -body {
        refusal {quiet irloop::report TGPL_X1 {*}[subst $arguments]}
    } -match glob -result "irloop: $message"
}

test measure-report-no-ngspice {a fresh report without ngspice on the PATH stops} -body {
    set folder [fake_path report_path]
    with_path $folder {
        refusal {quiet irloop::report TGPL_X1 -netlist $extracted -corners typ}
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] report_path]
} -result {irloop: measure: ngspice is not on the PATH}

# report of stored figures
test measure-report-stored {the report of the committed record shows every row} -body {
    set text [::irloop::report::text TGPL_X1]
    set missing {}
    foreach {label unit key} $::irloop::report::rows {
        if {[string first $label $text] < 0} {
            lappend missing $label
        }
    }
    list [string match "*figures stored by irloop::emit TGPL_X1*" $text] $missing
} -result {1 {}}

test measure-report-table {the report's rows take the figures of both recorded runs} -body {
    set figures [dict create]
    foreach name {typ_full slow_full} corner {typ slow} {
        set values [lindex [read_as $name [recorded $name]] 1]
        dict set values area_um2 [::irloop::measure::area $layout]
        dict set figures $corner $values
    }
    lassign [::irloop::report::table $figures {} {typ slow}] header lines
    list $header [expr {[llength $lines] * 3 == [llength $::irloop::report::rows]}] \
        [lindex $lines 1] [lindex $lines 12] [lindex $lines 16] [lindex $lines end-1] [lindex $lines end]
} -result {{figure unit typ slow} 1 {{minimum D-Q, the worse} ps 160.96 260.56} {{load on Q for the Liberty setup} fF 60 60} {{load on Q for the hold} fF 0.5 0.5} {{highest toggle rate} GHz - 1.1295} {area um2 65.3184 65.3184}}

test measure-report-no-figures {a record without figures is refused with one line} -body {
    set record [::irloop::record::read TGPL_X1]
    set copy [file join [temporaryDirectory] TGPL_X1_bare.sizes.tcl]
    set bare [dict remove $record measured figures start_figures]
    ::irloop::write_file $copy [::irloop::record::format_record $bare "copy of TGPL_X1 without figures"]
    refusal {::irloop::report::gather TGPL_X1 [::irloop::record::read TGPL_X1 $copy] {}}
} -result {irloop: report: the sizes record of TGPL_X1 holds no figures (irloop::emit TGPL_X1 measures them)}

test measure-report-missing-figure {figures without the hold are refused with one line} -body {
    set values [lindex [read_as typ_full [recorded typ_full]] 1]
    refusal {::irloop::report::table [dict create typ [dict remove $values hold_ps]] {} typ}
} -result {irloop: report: no hold_ps at typ}

test measure-report-slow-toggle {a slow corner without the toggle rate is refused} -body {
    set values [lindex [read_as slow_full [recorded slow_full]] 1]
    dict set values area_um2 53.2224
    refusal {::irloop::report::table [dict create slow [dict remove $values toggle_GHz]] {} slow}
} -result {irloop: report: no toggle_GHz at slow}

file delete -force $empty [file join [temporaryDirectory] measure_runs] [file join [temporaryDirectory] TGPL_X1_bare.sizes.tcl]
cleanupTests
