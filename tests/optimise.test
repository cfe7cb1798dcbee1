package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
set cases [file join $root tests cases loop]

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

proc data {file} {
    set body {}
    foreach line [split [slurp $file] \n] {
        if {![string match "#*" [string trimleft $line]]} {
            append body $line \n
        }
    }
    return $body
}

# recorded figures

# the case's entry for VALUES, matched by value, else its default
proc entry {case values} {
    foreach {vector figures} [dict get $case figures] {
        set same 1
        dict for {group value} $values {
            if {abs([dict get $vector $group] - $value) > 1e-6} {
                set same 0
            }
        }
        if {$same} {
            return [dict merge [dict get $case default] $figures]
        }
    }
    return [dict get $case default]
}

proc at {entry key corner fallback} {
    if {[dict exists $entry $key $corner]} {
        return [dict get $entry $key $corner]
    }
    return $fallback
}

# the evaluator of the optimiser on a case; every call is counted
proc recorded {case what argument} {
    global calls
    if {$what eq "metric"} {
        set results [dict create]
        foreach candidate $argument {
            lappend calls metric:[dict get $candidate id]
            set entry [entry $case [dict get $candidate values]]
            set first [lindex [dict get $case corners] 0]
            if {[dict exists $entry rejected]} {
                set result [dict create rejected [dict get $entry rejected] seconds {}]
            } elseif {[dict exists $entry defect]} {
                set result [dict create rejected "the generator refused it: [dict get $entry defect]" defect 1 seconds {}]
            } else {
                set pulse [at $entry pulse $first 200]
                set result [dict create figures [dict create dq_min_ps [dict get $entry dq] \
                    energy_fJ [list 25 [dict get $entry energy]] pulse_rise_ps $pulse pulse_fall_ps $pulse] seconds {}]
            }
            dict set result folder [dict get $candidate id]
            dict set results [dict get $candidate id] $result
        }
        return $results
    }
    lappend calls check:[dict get $argument id]
    set entry [entry $case [dict get $argument values]]
    set figures [dict create]
    foreach corner [dict get $case corners] {
        set values [dict create hold_ps [at $entry hold $corner 300]]
        if {$corner ne [lindex [dict get $case corners] 0]} {
            set pulse [at $entry pulse $corner 400]
            dict set values dq_min_ps [dict get $entry dq]
            dict set values pulse_rise_ps $pulse
            dict set values pulse_fall_ps $pulse
        }
        if {[dict exists $entry reject $corner]} {
            set values [dict create rejected [dict get $entry reject $corner]]
        }
        dict set figures $corner $values
    }
    return [dict create figures $figures seconds {}]
}

proc load_case {name} {
    set case [dict merge {corners {typ slow} count 1000} [data [file join $::cases $name.tcl]]]
    return $case
}

# the search on a case, with the values of a vector as its widths
proc search {case} {
    global calls
    set calls {}
    set job [dict create groups [dict get $case groups] start [dict get $case start] \
        power [dict get $case power] corners [dict get $case corners] iter [dict get $case iter] \
        count [dict get $case count] cache {} sizes widths]
    if {[dict exists $case family]} {
        dict set job family [dict get $case family]
    }
    return [::irloop::optimise::search $job [list recorded $case]]
}

proc widths {values} {
    set sizes [dict create]
    dict for {group value} $values {
        dict set sizes $group [dict create w [format %.6f $value] nf 1]
    }
    return $sizes
}

proc kept {result} {
    return [dict get $result best move]
}

# the worse of two kept is the planted fault's mark
proc expect_kept {result want} {
    set got [kept $result]
    if {$got ne $want} {
        puts "kept a worse candidate: $got, not $want"
    }
    return $got
}

proc verdicts {result} {
    return [lmap row [dict get $result rows] {list [dict get $row move] [dict get $row verdict]}]
}

# choosing

test optimise-better-of-two {a up gains 10 % and b up 5 %: a up is kept} -body {
    expect_kept [search [load_case better_of_two]] "a+"
} -result a+

test optimise-better-of-two-swapped {with the groups in the other order a up is still kept} -body {
    set case [load_case better_of_two]
    dict set case groups {b {least 0.5 most 4} a {least 0.5 most 4}}
    expect_kept [search $case] "a+"
} -result a+

test optimise-tie {equal metrics: the earlier candidate is kept} -body {
    set result [search [load_case tie]]
    list [kept $result] [dict get $result best id]
} -result {a+ i01c01}

test optimise-tie-swapped {equal metrics with the groups swapped: b up comes first and is kept} -body {
    set case [load_case tie]
    dict set case groups {b {least 0.5 most 4} a {least 0.5 most 4}}
    kept [search $case]
} -result b+

# the step

test optimise-gain-049 {a gain of 0.49 %: nothing kept and the step halved to 1.125} -body {
    set result [search [load_case gain_049]]
    list [kept $result] [dict get $result step] [lindex [verdicts $result] 1]
} -result {start 1.125 {a+ {no gain}}}

test optimise-gain-051 {a gain of 0.51 %: a up kept and the step stays 1.25} -body {
    set result [search [load_case gain_051]]
    list [kept $result] [dict get $result step]
} -result {a+ 1.25}

test optimise-step-limit {no gain ever: the step halves to 1.125, 1.0625, 1.03125 and 1.015625, then stops} -body {
    set result [search [load_case flat]]
    list [dict get $result stop] [dict get $result iterations] [dict get $result step] [kept $result]
} -result {step 4 1.015625 start}

test optimise-iterations {every step gains: three iterations and a stop on the count} -body {
    set result [search [load_case downhill]]
    list [dict get $result stop] [dict get $result iterations] [dict get $result best values]
} -result {iterations 3 {a 1.953125}}

test optimise-candidate-count {a count of three candidates ends the run after the start and two more} -body {
    set case [load_case better_of_two]
    dict set case count 3
    dict set case iter 5
    set result [search $case]
    list [llength [dict get $result rows]] [dict get $result stop]
} -result {3 count}

# the range

test optimise-bound {a step past the greatest lands on it, and no candidate goes past it next} -body {
    set result [search [load_case bound]]
    lmap row [dict get $result rows] {list [dict get $row iteration] [dict get $row move] [dict get $row values]}
} -result {{0 start {a 3}} {1 a+ {a 3.5}} {1 a- {a 2.4}} {2 a- {a 2.8}}}

test optimise-moves-least {a group on its least gets no candidate under it} -body {
    ::irloop::optimise::moves {a {least 1 most 4} b {least 1 most 4}} {a 1 b 2} 1.25
} -result {a+ {a 1 b 2} {a 1.25 b 2} b+ {a 1 b 2} {a 1 b 2.5} b- {a 1 b 2} {a 1 b 1.6}}

# the family and the pattern moves

proc moved {result} {
    lmap row [dict get $result rows] {list [dict get $row phase] [dict get $row move] [dict get $row verdict]}
}

# the least metric of a case's table
proc table_best {case} {
    set least {}
    foreach {vector figures} [dict get $case figures] {
        set metric [::irloop::optimise::metric [dict create dq_min_ps [dict get $figures dq] \
            energy_fJ [list 25 [dict get $figures energy]]] [dict get $case power]]
        if {$least eq {} || $metric < $least} {
            set least $metric
        }
    }
    return $least
}

# every group of every second-phase candidate within the step of the
# values it moved from
proc within_step {result} {
    set far {}
    foreach row [dict get $result rows] {
        if {[dict get $row phase] ne "search"} {
            continue
        }
        set step [dict get $row step]
        dict for {group value} [dict get $row values] {
            set ratio [expr {$value / double([dict get $row base $group])}]
            if {$ratio > $step + 1e-9 || $ratio < 1.0 / $step - 1e-9} {
                lappend far [format "%s %s %s %.4f" [dict get $row id] [dict get $row move] $group $ratio]
            }
        }
    }
    return $far
}

test optimise-ridge {every single move from the start loses and the family member at 3.8147 wins} -body {
    set result [search [load_case ridge]]
    list [kept $result] [dict get $result best values input] [dict get $result best phase] \
        [lsearch -all -inline -glob [moved $result] {search * kept}]
} -result {family 3.8147 family {}}

test optimise-ridge-singles {from the start, every move of one group in the table loses} -body {
    set case [load_case ridge]
    set start [entry $case [dict get $case start]]
    set worse {}
    foreach {move base values} [::irloop::optimise::moves [dict get $case groups] [dict get $case start] 1.25] {
        lappend worse [expr {[dict get [entry $case $values] dq] > [dict get $start dq]}]
    }
    lsort -unique $worse
} -result 1

test optimise-ridge-phases {the family is one batch after the start, its start member not measured twice} -body {
    set result [search [load_case ridge]]
    list [llength [lsearch -all -inline -glob [moved $result] {family family *}]] \
        [lrange [lsearch -all -inline $calls metric:*] 0 1] [lsearch -all -inline $calls check:*]
} -result {7 {metric:i00c00 metric:i00c01} {check:i00c00 check:i00c06}}

test optimise-iter-one {-iter 1 measures the family and one iteration of the second phase} -body {
    set case [load_case ridge]
    dict set case iter 1
    set result [search $case]
    list [dict get $result iterations] [lsort -unique [lmap row [dict get $result rows] {dict get $row iteration}]] \
        [dict get $result best values input]
} -result {1 {0 1} 3.8147}

test optimise-valley {along a diagonal valley the pattern moves reach the table's best within 5 % in six iterations} -body {
    set case [load_case valley]
    set result [search $case]
    set kept [lmap row [dict get $result rows] {
        if {[dict get $row verdict] ne "kept"} continue
        dict get $row move
    }]
    list [expr {[dict get $result best metric] <= 1.05 * [table_best $case]}] $kept
} -result {1 {a+ combined pattern pattern pattern}}

test optimise-valley-within-step {every second-phase candidate of the valley lies within the step of its point} -body {
    within_step [search [load_case valley]]
} -result {}

test optimise-ridge-within-step {every second-phase candidate of the ridge, the family moves included, lies within the step of its point} -body {
    set result [search [load_case ridge]]
    list [within_step $result] [expr {[llength [lsearch -all -glob [moved $result] {search family* *}]] > 0}]
} -result {{} 1}

test optimise-pattern-bound {a repeated displacement past the greatest of c lands on it} -body {
    set case [load_case valley]
    dict set case groups c {least 1 most 2}
    set result [search $case]
    set landed {}
    foreach row [dict get $result rows] {
        if {[dict get $row move] eq "pattern" && [dict get $row values c] == 2} {
            lappend landed [format "%.4f %.4f %.4f" {*}[dict values [dict get $row values]]]
        }
    }
    set landed
} -result {{2.4414 2.4414 2.0000}}

test optimise-pattern-cached {a pattern move onto the widths of a family member takes their figures, and moves back onto measured widths are not measured again} -body {
    set result [search [load_case pattern_cached]]
    set row [lsearch -inline -index 1 [lmap row [dict get $result rows] {list [dict get $row id] [dict get $row move] \
        [dict get $row values] [dict get $row metric]}] pattern]
    list $row [lsearch -all -inline $calls metric:*]
} -result {{i02c01 pattern {a 1.5625 b 1.5625 c 1.0} 3984.0} {metric:i00c00 metric:i00c01 metric:i01c01 metric:i01c02 metric:i01c03 metric:i01c04 metric:i01c05 metric:i01c06 metric:i01c07 metric:i01c08 metric:i02c02 metric:i02c04 metric:i02c06 metric:i02c07}}

test optimise-family-move {from W1 4 and W2 4.96 a family step of 1.031 moves W2 by its square root only, and never past the input's bound} -body {
    set groups {input {least 1 most 4} output {least 1.55 most 9.3}}
    lmap {move base values} [::irloop::optimise::family_moves $groups {input input follow {output 0.5}} \
        {input 4 output 4.96} 1.031] {list $move [format "%.4f %.4f" {*}[dict values $values]]}
} -result {{family- {3.8797 4.8849}}}

test optimise-combined {the two single moves that gained on the point are taken together, the better way for each group} -body {
    set groups {a {least 0.5 most 4} b {least 0.5 most 4} c {least 0.5 most 4}}
    set point {values {a 1 b 1 c 1} metric 100}
    set rows [list \
        {move a+ verdict kept metric 90 values {a 1.25 b 1 c 1} base {a 1 b 1 c 1}} \
        {move a- verdict "no gain" metric 99 values {a 0.8 b 1 c 1} base {a 1 b 1 c 1}} \
        {move b+ verdict "not checked" metric 101 values {a 1 b 1.25 c 1} base {a 1 b 1 c 1}} \
        {move b- verdict "not checked" metric 95 values {a 1 b 0.8 c 1} base {a 1 b 1 c 1}} \
        {move c+ verdict rejected metric 80 values {a 1 b 1 c 1.25} base {a 1 b 1 c 1}}]
    set last [dict create rows $rows point $point kept [lindex $rows 0]]
    ::irloop::optimise::pattern_moves $groups $last
} -result {pattern {a 1.25 b 1 c 1} {a 1.5625 b 1.0 c 1.0} combined {a 1 b 1 c 1} {a 1.25 b 0.8 c 1}}

# screening

# what measuring every candidate's rejection set would keep
proc full_choice {case} {
    set result [search $case]
    set rows [dict get $result rows]
    set start [lindex $rows 0]
    set best {}
    foreach row [lrange $rows 1 end] {
        if {[dict get $row metric] eq "" || ![::irloop::optimise::improves [dict get $row metric] [dict get $start metric]]} {
            continue
        }
        set checked [recorded $case check $row]
        if {[::irloop::optimise::judge $checked $start [dict get $case corners]] ne ""} {
            continue
        }
        if {$best eq {} || [::irloop::optimise::better [dict get $row metric] [dict get $best metric]]} {
            set best $row
        }
    }
    return [dict get $best move]
}

test optimise-screening {screening keeps the candidate that a full measurement keeps} -body {
    set case [load_case screening]
    list [kept [search $case]] [full_choice $case]
} -result {b+ b+}

test optimise-screening-calls {screening measures the rejection set of the start and the first two in order only} -body {
    search [load_case screening]
    lsearch -all -inline $calls check:*
} -result {check:i00c00 check:i01c01 check:i01c03}

test optimise-screening-verdicts {the third is recorded as not checked} -body {
    verdicts [search [load_case screening]]
} -result {{start start} {a+ rejected} {a- {no gain}} {b+ kept} {b- {not checked}}}

test optimise-rejected-never-kept {a candidate with a tenth of the metric that misses a capture is never kept} -body {
    set result [search [load_case rejected_best]]
    list [kept $result] [lindex [verdicts $result] 1] [dict get [lindex [dict get $result rows] 1] reason]
} -result {a- {a+ rejected} {slow: no capture of a rising D at slow}}

test optimise-refused {a refusal of the generator is a rejection with its reason, and the run goes on} -body {
    set result [search [load_case refused]]
    list [kept $result] [dict get [lindex [dict get $result rows] 1] reason]
} -result {a- {the generator refused it: no channel track for net X}}

test optimise-all-rejected {a run whose every candidate is rejected ends with an error} -body {
    search [load_case all_rejected]
} -returnCodes error -result {irloop: optimise: the start is rejected, no capture of a falling D at typ; every candidate of the run is rejected}

# the hold bound: the start's hold plus a quarter of its narrower pulse

proc hold_case {start_hold pulse hold} {
    set start [dict create measured {figures {pulse_rise_ps 250 pulse_fall_ps 260}} \
        checked [dict create figures [dict create typ [list hold_ps $start_hold] \
            slow [list hold_ps $start_hold pulse_rise_ps $pulse pulse_fall_ps [expr {$pulse + 10}]]]]]
    set checked [dict create figures [dict create typ [list hold_ps $start_hold] slow [list hold_ps $hold]]]
    return [::irloop::optimise::judge $checked $start {typ slow}]
}

test optimise-hold-negative-inside {start hold -4 ps, pulse 200 ps: 46 ps passes} -body {
    hold_case -4 200 46
} -result {}

test optimise-hold-negative-outside {start hold -4 ps, pulse 200 ps: 46.01 ps is rejected} -body {
    hold_case -4 200 46.01
} -result {hold at slow 46.01 ps, later than the start's -4.00 ps plus a quarter of its 200.00 ps pulse (46.00 ps)}

test optimise-hold-zero {start hold 0 ps, pulse 200 ps: 50 ps passes and 50.01 ps not} -body {
    list [hold_case 0 200 50] [expr {[hold_case 0 200 50.01] ne ""}]
} -result {{} 1}

test optimise-hold-positive {start hold 363.29 ps, pulse 271.34 ps: bound 431.125 ps} -body {
    list [hold_case 363.29 271.34 431.12] [expr {[hold_case 363.29 271.34 431.13] ne ""}]
} -result {{} 1}

test optimise-hold-first-corner {at the first corner the pulse is the metric scan's, the narrower of 250 and 260 ps} -body {
    set start [dict create measured {figures {pulse_rise_ps 260 pulse_fall_ps 250}} \
        checked {figures {typ {hold_ps 100}}}]
    list [::irloop::optimise::judge {figures {typ {hold_ps 162.5}}} $start typ] \
        [::irloop::optimise::judge {figures {typ {hold_ps 162.6}}} $start typ]
} -result {{} {hold at typ 162.60 ps, later than the start's 100.00 ps plus a quarter of its 250.00 ps pulse (162.50 ps)}}

test optimise-judge-missing {rejection figures without a corner stop the run} -body {
    ::irloop::optimise::judge {figures {typ {hold_ps 1}}} {measured {figures {pulse_rise_ps 1}} checked {figures {typ {hold_ps 1}}}} {typ slow}
} -returnCodes error -result {irloop: optimise: no rejection figures at slow}

test optimise-metric {ED3 is E(25 %) times the least D-Q cubed: 40 fJ and 100 ps give 4e7} -body {
    ::irloop::optimise::metric {dq_min_ps 100 energy_fJ {6.25 30 25 40}} 3
} -result 40000000.0

test optimise-metric-no-energy {figures without an energy at 25 % stop the run} -body {
    ::irloop::optimise::metric {dq_min_ps 100 energy_fJ {6.25 30}} 3
} -returnCodes error -result {irloop: optimise: the figures hold no energy at 25 %}

test optimise-report-gain {the report's ED3 rows: 40 fJ at 100 ps is 4e7, 42 fJ at 80 ps is 2.15e7, a gain of 46.2 %} -body {
    ::irloop::report::gains {run {command {irloop::run -cell TGPL_X1 -metric ED3}}} \
        {typ {dq_min_ps 80 energy_fJ {25 42}}} {typ {dq_min_ps 100 energy_fJ {25 40}}} typ
} -result {
ED3, energy at 25 % times the least D-Q to the power 3 (fJ ps^3)
  corner  start  sized     gain
  typ     4e+07  2.15e+07  46.2 %
}

test optimise-report-metric {the report takes the run's metric: ED gives 4000 and 3360} -body {
    ::irloop::report::gains {run {command {irloop::run -cell TGPL_X1 -metric ED -corners typ}}} \
        {typ {dq_min_ps 80 energy_fJ {25 42}}} {typ {dq_min_ps 100 energy_fJ {25 40}}} typ
} -match glob -result {*ED, energy at 25 % times the least D-Q to the power 1*typ     4000   3360   16.0 %*}

cleanupTests
