package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
foreach part {spice combinational sequential liberty verilog} {
    source [file join $root char $part.tcl]
}
::irloop::topology::for_cell TGPL_X1

# a wave sampled every 5 ps from {time level ...} corners, linear between
proc wave {ck q {end 3.0}} {
    set wave [dict create time {} ck {} d {} q {}]
    for {set n 0} {$n * 0.005 <= $end + 1e-9} {incr n} {
        set t [expr {$n * 0.005}]
        dict lappend wave time $t
        dict lappend wave ck [corners $ck $t]
        dict lappend wave d 0.0
        dict lappend wave q [corners $q $t]
    }
    return $wave
}

proc corners {points t} {
    set last_t {}
    foreach {time level} $points {
        if {$t <= $time} {
            if {$last_t eq {}} {
                return $level
            }
            return [expr {$last_v + ($level - $last_v) * ($t - $last_t) / ($time - $last_t)}]
        }
        set last_t $time
        set last_v $level
    }
    return $last_v
}

# a setup trial with the clock at 1 ns, Q rising to 1.2 V through its 50 %
# point DELAY ns later
proc setup_case {delay {after {}}} {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    set middle [expr {1.0 + $delay}]
    set q [list 0 0 [expr {$middle - 0.02}] 0 [expr {$middle + 0.02}] 1.2]
    lappend q {*}$after
    return [list [wave {0 0 0.99 0 1.01 1.2} $q] $layout]
}

# a synthetic trial: passes at and above THRESHOLD, and counts its calls
proc threshold {limit x} {
    incr ::calls
    return [expr {$x >= $limit}]
}

proc run_search {limit args} {
    set ::calls 0
    set found [::seq::search [list threshold $limit] {*}$args]
    return [list {*}$found $::calls]
}

# a small ff cell from fixed numbers
proc ff_cell {} {
    set slews {0.01 0.04 0.12 0.2 0.35}
    set loads {0.0005 0.002 0.008 0.024 0.06}
    set row {0.1 0.2 0.3 0.4 0.5}
    set tables [dict create slews $slews loads $loads]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set tables $name [lrepeat 5 $row]
    }
    dict set tables cell_fall [lrepeat 5 {0.15 0.25 0.35 0.45 0.55}]
    set three {0.01 0.12 0.35}
    set data [dict create name FF_X1 area 38.7072 kind ff \
        leakage {!CK&!D&!Q 200 !CK&!D&Q 180 !CK&D&!Q 220 !CK&D&Q 190 CK&!D&!Q 210 CK&!D&Q 185 CK&D&!Q 225 CK&D&Q 186} \
        ff {state IQ inverse IQN clocked_on CK next_state D}]
    dict set data pins [dict create \
        D {direction input nextstate_type data capacitance 0.0009 rise_capacitance 0.0009 fall_capacitance 0.0009} \
        CK {direction input clock true max_transition 0.35 capacitance 0.0023 rise_capacitance 0.0023 fall_capacitance 0.0023} \
        Q {direction output function IQ max_capacitance 0.06}]
    dict set data arcs [list [dict create related CK pin Q sense non_unate type rising_edge tables $tables]]
    set grid [list {0.01 0.12 1.0} $three]
    dict set data constraints [list \
        [dict create pin D related CK type setup_rising template constraint_3x3 tables [dict create \
            index_1 {0.01 0.12 1.0} index_2 $three \
            rise_constraint {{-0.06 -0.1 -0.16} {-0.02 -0.065 -0.12} {0.44 0.38 0.29}} \
            fall_constraint {{-0.06 -0.1 -0.16} {-0.01 -0.05 -0.11} {0.5 0.44 0.33}}]] \
        [dict create pin D related CK type hold_rising template constraint_3x3 tables [dict create \
            index_1 {0.01 0.12 1.0} index_2 $three \
            rise_constraint {{0.175 0.2 0.24} {0.135 0.167 0.2} {-0.01 0.02 0.04}} \
            fall_constraint {{0.12 0.15 0.19} {0.08 0.113 0.15} {-0.13 -0.1 -0.09}}]] \
        [dict create pin CK related CK type min_pulse_width template pulse_3 tables [dict create \
            index_1 $three rise_constraint {0.11 0.15 0.24} fall_constraint {0.16 0.19 0.34}]]]
    dict set data input_power [list \
        [dict create pin CK tables [dict create slews $slews rise_power {0.009 0.009 0.009 0.009 0.009} \
            fall_power {0.007 0.007 0.007 0.007 0.007}]] \
        [dict create pin D tables [dict create slews {0.01 0.04 0.12 0.35 1.0} \
            rise_power {-7e-05 -0.0001 -0.0001 9e-05 0.0008} fall_power {0.0013 0.0012 0.0013 0.0015 0.0022}]]]
    return $data
}

# waveforms

test pwl-ramps {edges are straight ramps about their 50 % times} -body {
    ::seq::pwl 0 1.2 {{1.0 0.2} {2.0 0.1}}
} -result {0.0 0.0 0.9 0.0 1.1 1.2 1.95 1.2 2.05 0.0}

test pwl-narrow {a pulse narrower than its ramps peaks where they meet} -body {
    set points [::seq::pwl 0 1.2 {{1.0 0.6} {1.2 0.6}}]
    list [llength $points] [format %.4f [lindex $points 4]] [format %.4f [lindex $points 5]]
} -result {8 1.1000 0.8000}

test pwl-none {edges in the wrong order stop} -body {
    ::seq::pwl 0 1.2 {{1.0 0.2} {0.9 0.2}}
} -returnCodes error -match glob -result {char: edges at * leave no pulse}

test crossing-both {crossings are interpolated in either direction} -body {
    set times {0 1 2 3}
    set values {0 1 1 0}
    list [::seq::crossing $times $values 0.5 rise -1] [::seq::crossing $times $values 0.5 fall 0] \
        [::seq::crossing $times $values 0.5 rise 1.5]
} -result {0.5 2.5 {}}

test value-end {a value within a picosecond past the last sample is the last sample} -body {
    list [::seq::value_at {0 1 2} {0 1 3} 1.5] [::seq::value_at {0 1 2} {0 1 3} 2.0009]
} -result {2.0 3}

test value-past {a value past the run stops} -body {
    ::seq::value_at {0 1 2} {0 1 3} 2.01
} -returnCodes error -result {char: no waveform at 2.01 ns}

test deviation-both {the deviation is the largest in either direction} -body {
    list [::seq::deviation {0 1 2 3} {0 0.2 -0.3 0} 0 3 0] [::seq::deviation {0 1 2 3} {0 -0.2 0.3 0} 0 3 0] \
        [::seq::deviation {0 1 2 3} {0 0.2 -0.3 0} 0 1.5 0]
} -result {0.3 0.3 0.2}

# waveform files from wrdata

proc wave_file {name text} {
    return [makeFile $text $name]
}

test wave-good {a wrdata file is read, times in ns} -body {
    set lines {}
    for {set n 0} {$n <= 10} {incr n} {
        lappend lines [format " %e %e %e %e" [expr {$n * 1e-10}] 0.0 1.2 0.0]
    }
    set wave [::seq::read_wave [wave_file good.txt [join $lines \n]] 1.0]
    list [llength [dict get $wave time]] [format %.3f [lindex [dict get $wave time] end]]
} -result {11 1.000}

test wave-missing {a missing waveform stops} -body {
    ::seq::read_wave [file join [temporaryDirectory] no_such_wave.txt] 1.0
} -returnCodes error -match glob -result {char: ngspice wrote no waveform *}

test wave-garbled {a field that is no number stops} -body {
    ::seq::read_wave [wave_file garbled.txt " 0 0 0 0\n 1e-10 0 nan 0\n"] 0.1
} -returnCodes error -match glob -result {char: * has 'nan' where a number belongs}

test wave-fields {a line with a missing field stops} -body {
    ::seq::read_wave [wave_file fields.txt " 0 0 0 0\n 1e-10 0 0\n"] 0.1
} -returnCodes error -match glob -result {char: * has a line of 3 fields}

test wave-short {a run that stopped early stops} -body {
    set lines {}
    for {set n 0} {$n <= 10} {incr n} {
        lappend lines "[expr {$n * 1e-10}] 0 0 0"
    }
    ::seq::read_wave [wave_file short.txt [join $lines \n]] 2.0
} -returnCodes error -match glob -result {char: * ends before 2.0 ns}

# setup: clock to Q within 5 % of the settled value, and Q keeps the new value

test setup-inside {4.9 % past the settled clock to Q passes} -body {
    lassign [setup_case 0.3147] wave layout
    dict get [::seq::setup_verdict $wave $layout 1.2 0.3] pass
} -result 1

test setup-past {5.1 % past the settled clock to Q fails} -body {
    lassign [setup_case 0.3153] wave layout
    dict get [::seq::setup_verdict $wave $layout 1.2 0.3] why
} -result {pushed out}

test setup-delay {the delay runs from the clock's 50 % to Q's 50 %} -body {
    lassign [setup_case 0.25] wave layout
    format %.4f [dict get [::seq::setup_verdict $wave $layout 1.2] delay]
} -result 0.2500

test setup-back {Q that crosses back after the pulse fails} -body {
    lassign [setup_case 0.25 {1.6 1.2 1.7 0}] wave layout
    dict get [::seq::setup_verdict $wave $layout 1.2 0.3] why
} -result {Q switched back}

test setup-short {Q that ends 11 % short of its rail fails} -body {
    lassign [setup_case 0.25 {1.6 1.2 1.7 1.068}] wave layout
    dict get [::seq::setup_verdict $wave $layout 1.2 0.3] pass
} -result 0

test setup-sag {Q that ends 9 % short of its rail passes} -body {
    lassign [setup_case 0.25 {1.6 1.2 1.7 1.092}] wave layout
    dict get [::seq::setup_verdict $wave $layout 1.2 0.3] pass
} -result 1

test setup-never {Q that never switches fails} -body {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    dict get [::seq::setup_verdict [wave {0 0 0.99 0 1.01 1.2} {0 0}] $layout 1.2 0.3] why
} -result {Q never switched}

test setup-start {Q away from its old value before the edge stops} -body {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    ::seq::setup_verdict [wave {0 0 0.99 0 1.01 1.2} {0 1.2}] $layout 1.2 0.3
} -returnCodes error -result {char: Q did not hold its initial value up to the clock edge}

test setup-clock {a clock that never rises stops} -body {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    ::seq::setup_verdict [wave {0 0} {0 0}] $layout 1.2 0.3
} -returnCodes error -result {char: the clock never rose in a setup trial}

# hold: Q takes D's first value and then moves by no more than 10 % of the
# supply, though D changes back after the clock

foreach {name peak pass} {inside 0.119 1 past 0.121 0} {
    test hold-$name "a glitch of $peak V after capturing a 0 on 1.2 V gives $pass" -body {
        set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
        set wave [wave {0 0 0.99 0 1.01 1.2} [list 0 1.2 1.1 1.2 1.2 0 1.3 $peak 1.4 0]]
        dict get [::seq::hold_verdict $wave $layout 1.2] pass
    } -result $pass
}

test hold-kept-one {a glitch down after capturing a 1 counts the same} -body {
    set layout [dict create start 1 clock 1.0 ramp 0.02 end 3.0]
    set wave [wave {0 0 0.99 0 1.01 1.2} {0 0 1.1 0 1.2 1.2 1.3 1.079 1.4 1.2}]
    dict get [::seq::hold_verdict $wave $layout 1.2] pass
} -result 0

test hold-never {Q that never takes the captured value fails} -body {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    set wave [wave {0 0 0.99 0 1.01 1.2} {0 1.2 1.3 0.7 1.4 1.2}]
    dict get [::seq::hold_verdict $wave $layout 1.2] why
} -result {Q never took the new value}

test hold-before {Q at its old value before the clock edge does not count} -body {
    set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
    set wave [wave {0 0 0.99 0 1.01 1.2} {0 1.2 0.9 1.2 1.1 0 3.0 0}]
    dict get [::seq::hold_verdict $wave $layout 1.2] pass
} -result 1

# Q already at the captured value through the edge
foreach {name peak pass} {inside 0.119 1 past 0.121 0} {
    test hold-same-$name "Q stored at 0 that a late D lifts to $peak V gives $pass" -body {
        set layout [dict create start 0 clock 1.0 ramp 0.02 end 3.0]
        set wave [wave {0 0 0.99 0 1.01 1.2} [list 0 0 1.3 0 1.4 $peak 1.5 0]]
        dict get [::seq::hold_verdict $wave $layout 1.2] pass
    } -result $pass
}

test hold-same-written {Q stored at 1 that a late D writes to 0 fails} -body {
    set layout [dict create start 1 clock 1.0 ramp 0.02 end 3.0]
    set wave [wave {0 0 0.99 0 1.01 1.2} {0 1.2 1.5 1.2 1.6 0 3.0 0}]
    dict get [::seq::hold_verdict $wave $layout 1.2] pass
} -result 0

# the hold searches of a corner, Q stored at the other value and at the
# captured one, and the later hold of the two at each point
test searches-stored {each hold is searched with Q at both values, each setup from D's first} -body {
    lmap {name kind edge load state} [::seq::searches TGPL_X1] {list $name $state}
} -result {{setup_rise 0} {setup_fall 1} {hold_rise_other 1} {hold_rise_same 0} {hold_fall_other 0} {hold_fall_same 1} {pulse_high 0} {pulse_low 0}}

test searches-loads {setups and pulse widths start at max_capacitance, holds at the lightest load} -body {
    lmap {name kind edge load state} [::seq::searches TGPL_X1] {list $name $load}
} -result {{setup_rise 0.06} {setup_fall 0.06} {hold_rise_other 0.0005} {hold_rise_same 0.0005} {hold_fall_other 0.0005} {hold_fall_same 0.0005} {pulse_high 0.06} {pulse_low 0.06}}

test later-holds {the later hold of the two stored values, taken either way round} -body {
    set other {hold_rise.0.0 2.1e-10 hold_rise.0.1 5.9e-10}
    set same {hold_rise.0.0 5.8e-10 hold_rise.0.1 2.9e-10}
    list [::seq::later_holds $other $same] [::seq::later_holds $same $other]
} -result {{hold_rise.0.0 5.8e-10 hold_rise.0.1 5.9e-10} {hold_rise.0.0 5.8e-10 hold_rise.0.1 5.9e-10}}

test later-holds-missing {hold searches over different points stop} -body {
    ::seq::later_holds {hold_rise.0.0 2.1e-10 hold_rise.0.1 5.9e-10} {hold_rise.0.0 5.8e-10}
} -returnCodes error -result {char: the hold searches of the two stored values cover different points}

test pulse-verdict {a pulse trial passes only when every check holds} -body {
    set layout [dict create checks {{0.5 0} {1.5 1} {2.5 0}}]
    list [dict get [::seq::pulse_verdict [wave {0 0} {0 0 1.0 0 1.1 1.2 2.0 1.2 2.1 0}] $layout 1.2] pass] \
        [dict get [::seq::pulse_verdict [wave {0 0} {0 0 1.0 0 1.1 1.0 2.0 1.0 2.1 0}] $layout 1.2] pass]
} -result {1 0}

# layouts

test layout-setup {a setup trial moves D ahead of the clock by x} -body {
    set layout [::seq::constraint_layout setup fall typ 0.12 0.12 0.06 0.05]
    set clock [dict get $layout clock]
    list [dict get $layout start] [format %.3f [expr {$clock - [lindex [dict get $layout d] 0 0]}]] \
        [expr {[dict get $layout end] > $clock + 1.0}]
} -result {1 0.050 1}

test layout-hold {a hold trial moves D after the clock by x} -body {
    set layout [::seq::constraint_layout hold rise slow 0.12 1.0 0.0005 0.2]
    list [dict get $layout start] \
        [format %.3f [expr {[lindex [dict get $layout d] 0 0] - [dict get $layout clock]}]]
} -result {0 0.200}

test layout-pulse {a low pulse starts from a high clock} -body {
    set high [::seq::pulse_layout pulse_high typ 0.12 0.15 0.0005]
    set low [::seq::pulse_layout pulse_low typ 0.12 0.15 0.0005]
    list [dict get $high ck_start] [dict get $low ck_start] [llength [dict get $low ck]] \
        [format %.3f [expr {[lindex [dict get $low ck] 1 0] - [lindex [dict get $low ck] 0 0]}]]
} -result {0 1 4 0.150}

test layout-pulse-load {Q gets 1 ns and 20 ps per fF to settle after each pulse, 1.6 times at slow} -body {
    lmap {corner load} {typ 0.0005 typ 0.06 slow 0.06} {
        set layout [::seq::pulse_layout pulse_high $corner 0.12 0.3 $load]
        set pulse_end [expr {[lindex [dict get $layout ck] 1 0] + 0.1}]
        list [dict get $layout load] [format %.3f [expr {[lindex [dict get $layout d] 1 0] - $pulse_end}]]
    }
} -result {{0.0005 1.010} {0.06 2.200} {0.06 3.520}}

test pulse-loads {pulse widths are searched at the heaviest and the lightest load first} -body {
    list [::grid::loads TGPL_X1] [::seq::pulse_loads TGPL_X1]
} -result {{0.0005 0.002 0.008 0.024 0.06} {0.06 0.0005 0.024 0.008 0.002}}

# the least pulse width over the loads: LIMITS gives the least width that
# writes Q at each load, and a search finds it exactly in 5 trials
proc widest_case {limits} {
    set ::tried {}
    ::seq::widest [dict keys $limits] [list widest_check $limits] [list widest_find $limits]
}

proc widest_check {limits load width} {
    lappend ::tried check $load
    expr {$width >= [dict get $limits $load]}
}

proc widest_find {limits load previous} {
    lappend ::tried find $load
    list [dict get $limits $load] 5 0
}

test widest-heavy {the heaviest load needs the widest pulse: one search and a check at each lighter load} -body {
    list [widest_case {0.06 0.41 0.016 0.28 0.0005 0.23}] $::tried
} -result {{0.41 7} {find 0.06 check 0.016 check 0.0005}}

test widest-lighter {a lighter load that needs a wider pulse is searched and sets the width} -body {
    list [widest_case {0.06 0.28 0.016 0.41 0.0005 0.23}] $::tried
} -result {{0.41 12} {find 0.06 check 0.016 find 0.016 check 0.0005}}

test widest-just-past {a lighter load 0.1 ps past the width so far is searched} -body {
    list [widest_case {0.06 0.41 0.016 0.4101 0.0005 0.23}] $::tried
} -result {{0.4101 12} {find 0.06 check 0.016 find 0.016 check 0.0005}}

test widest-equal {a lighter load that needs exactly the width so far passes its check} -body {
    list [widest_case {0.06 0.41 0.016 0.41}] $::tried
} -result {{0.41 6} {find 0.06 check 0.016}}

test widest-none {no load to search stops} -body {
    ::seq::widest {} {} {}
} -returnCodes error -result {char: no load to search the least pulse width at}

test layout-end {a trial runs past the later of the clock and D edges} -body {
    set early [::seq::constraint_layout setup rise typ 0.01 0.01 0.0005 0.5]
    set late [::seq::constraint_layout setup rise typ 0.01 0.01 0.0005 -0.5]
    list [format %.3f [expr {[dict get $early end] - [dict get $early clock]}]] \
        [format %.3f [expr {[dict get $late end] - [dict get $late clock]}]]
} -result {1.018 1.518}

# bisection with a fixed count of steps

test search-holds {a bracket that holds takes two checks and the steps} -body {
    lassign [run_search 0.1234 0.13 0.02 6 -1 1] value trials widened calls
    list [expr {$value >= 0.1234 && $value - 0.1234 <= 0.04 / 64}] $trials $widened $calls
} -result {1 8 0 8}

test search-up {a bracket below the boundary widens upwards} -body {
    lassign [run_search 0.25 0.1 0.02 6 -1 1] value trials widened
    list [expr {$value >= 0.25 && $value - 0.25 <= 0.04 / 64}] $widened $trials
} -result {1 2 11}

test search-down {a bracket above the boundary widens downwards} -body {
    lassign [run_search -0.05 0.1 0.02 6 -1 1] value trials widened
    list [expr {$value >= -0.05 && $value + 0.05 <= 0.04 / 64}] $widened $trials
} -result {1 2 12}

test search-least {the least passing value is kept, not the last tried} -body {
    lassign [run_search 0.05 0.05 0.02 4 -1 1] value
    expr {$value >= 0.05}
} -result 1

test search-never-pass {a trial that never passes stops} -body {
    run_search 10 0.0 0.1 6 -100 100
} -returnCodes error -match glob -result {char: no pass up to * (widenings: 4)}

test search-always-pass {a trial that always passes stops} -body {
    run_search -10 0.0 0.1 6 -100 100
} -returnCodes error -match glob -result {char: still a pass down to * (widenings: 4)}

test search-limit {a boundary past the limit stops before the widenings run out} -body {
    run_search 0.9 0.0 0.1 6 -0.5 0.5 9
} -returnCodes error -result {char: no pass up to 0.5 (widenings: 1)}

test search-empty {an empty bracket stops} -body {
    run_search 0 2.0 0.1 6 -1 1
} -returnCodes error -match glob -result {char: search bracket * is empty}

test snake {each grid point follows a neighbour} -body {
    ::seq::snake 3 3
} -result {{0 0} {0 1} {0 2} {1 2} {1 1} {1 0} {2 0} {2 1} {2 2}}

test start-warm {a warm start widens with the change of slew} -body {
    lmap start [list [::seq::start hold {} {0.01 0.01}] [::seq::start hold {0.2 {0.01 0.01}} {0.01 0.12}] \
            [::seq::start hold {0.2 {0.12 0.01}} {0.01 0.01}]] {
        lmap value $start {format %.4g $value}
    }
} -result {{0.15 0.2 8} {0.2 0.0425 6} {0.2 0.0425 6}}

# leakage

test leakage-states {leakage is read per state in CK, D, Q order} -body {
    set results {}
    foreach state {000 001 010 011 100 101 110 111} {
        dict set results leak.$state [expr {1e-10 + [scan $state %b] * 1e-12}]
        dict set results level.$state [expr {[string index $state 2] * 1.2}]
    }
    lrange [::seq::leakage TGPL_X1 typ $results] 0 5
} -result {!CK&!D&!Q 100 !CK&!D&Q 101 !CK&D&!Q 102}

test leakage-lost {a state that lost its stored value stops} -body {
    set results {}
    foreach state {000 001 010 011 100 101 110 111} {
        dict set results leak.$state 1e-10
        dict set results level.$state [expr {[string index $state 2] * 1.2}]
    }
    dict set results level.101 0.6
    ::seq::leakage TGPL_X1 typ $results
} -returnCodes error -result {char: TGPL_X1 lost its stored value in leakage state CK&!D&Q (Q at 0.6 V)}

test leakage-missing {a leakage run without a value stops} -body {
    ::spice::results "RESULT leak.000 1e-10\n" [::seq::leakage_keys 0] "TGPL_X1 leakage"
} -returnCodes error -result {char: TGPL_X1 leakage: no value for level.000}

test session-missing {a session that printed no result for a point stops} -body {
    set log "RESULT hold_rise.0.0 1.7e-10\nSEARCH hold_rise.0.0 trials=10 widened=0\n"
    ::spice::results $log [::seq::search_keys TGPL_X1 hold rise] "TGPL_X1 hold_rise"
} -returnCodes error -result {char: TGPL_X1 hold_rise: no value for hold_rise.0.1}

test session-error {a session that stopped is refused by its log} -body {
    ::spice::errors "TRIAL hold rise 0.2 pass=1\nError: char: no pass up to 1 (widenings: 4) (hold rise at 0.1)\n"
} -result {Error: char: no pass up to 1 (widenings: 4) (hold rise at 0.1)}

# ngspice sessions, against a stand-in that answers as ngspice does

proc stand_in {script} {
    set file [makeFile $script stand_in.tcl]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r+]
    fconfigure $channel -buffering line
    return $channel
}

set answers {
    while {[gets stdin line] >= 0} {
        puts "ngspice 1 -> $line"
        switch -glob -- $line {
            "echo *" { puts [string range $line 5 end] }
            "tran*"  { puts "No. of Data Rows : 100" }
            "bad*"   { puts "Error: measure  m  when(WHEN) : out of interval" }
            "crash*" { exit 1 }
        }
        flush stdout
    }
}

test ask-answer {an answer is read up to its sync line} -body {
    set channel [stand_in $answers]
    set text [::spice::ask $channel {"tran 2p 1n"}]
    close $channel
    string match "*No. of Data Rows : 100*" $text
} -result 1

test ask-error {an answer with an error line stops} -body {
    set channel [stand_in $answers]
    catch {::spice::ask $channel {"bad"}} message
    close $channel
    set message
} -result {char: ngspice: Error: measure  m  when(WHEN) : out of interval}

test ask-crash {ngspice that ends mid-session stops} -body {
    set channel [stand_in $answers]
    catch {::spice::ask $channel {"crash"}} message
    catch {close $channel}
    set message
} -result {char: ngspice ended in the middle of a session}

test session-kind {a session of an unknown kind fails its run} -body {
    set folder [file join [temporaryDirectory] session_kind]
    catch {::spice::run_all [list [list $folder "* empty\n.end\n" \
        {cell TGPL_X1 corner typ kind bogus edge rise load 0.0005}]] 1} message
    file delete -force $folder
    set message
} -match glob -result {char: 1 of 1 ngspice runs failed, first: *: ngspice exited with an error (Error: char: unknown search kind 'bogus')}

# the cell

test check-ports {a netlist without CK stops} -body {
    ::seq::check TGPL_X1 [::irloop::topology::tgpl::model] {D CLK Q VDD VSS} {X CP CPN} X
} -returnCodes error -result {char: the netlist of TGPL_X1 has no port CK}

test check-probe {a cell without a labelled X stops} -body {
    ::seq::check TGPL_X1 [::irloop::topology::tgpl::model] {D CK Q VDD VSS} {CP CPN} X
} -returnCodes error -result {char: TGPL_X1 has no labelled storage node X}

test check-probe-cp3l {a CP3L cell whose QND is not labelled stops} -body {
    ::seq::check CP3L_X1 [[::irloop::topology::for_cell CP3L_X1]::model] {D CK Q VDD VSS} {CPR CPFN R S QD} QND
} -returnCodes error -result {char: CP3L_X1 has no labelled storage node QND}

test check-model {a cell clocked on another pin stops} -body {
    ::seq::check CELL_X1 {kind ff clocked_on CLK next_state D outputs {Q {function IQ}}} {D CLK Q VDD VSS} {X} X
} -returnCodes error -result {char: CELL_X1 is not clocked on CK with D and Q, which this characteriser drives}

test grid-clock {clock tables end where CK's max_transition is set} -body {
    list [lindex [::grid::clock_slews TGPL_X1] end] [lindex [::grid::clock_constraint_slews TGPL_X1] end] \
        [::grid::constraint_slews TGPL_X1]
} -result {0.35 0.35 {0.01 0.12 1.0}}

# Liberty and Verilog of an ff cell

test verilog-greater {the greater of two values is picked in either order} -body {
    list [::verilog::greater -0.05 -0.065] [::verilog::greater -0.065 -0.05] [::verilog::greater 0.2 0.1]
} -result {-0.05 -0.05 0.2}

test verilog-ff {an ff cell is a clocked register with its specify block} -body {
    ::verilog::module [ff_cell]
} -result {`celldefine
module FF_X1 (D, CK, Q);
  input D;
  input CK;
  output Q;
  reg IQ;
  always @(posedge CK) IQ <= D;
  assign Q = IQ;
  specify
    (posedge CK => (Q : D)) = (0.3, 0.35);
    $setuphold(posedge CK, D, -0.05, 0.167);
  endspecify
endmodule
`endcelldefine
}

test verilog-comb {a combinational cell is written as before} -body {
    set tables [dict create cell_rise {{1 2 3} {4 5 6} {7 8 9}} cell_fall {{1 2 3} {4 0.5 6} {7 8 9}}]
    ::verilog::module [dict create name INV_X2 pins {A {direction input} Y {direction output function !A}} \
        arcs [list [dict create related A pin Y type combinational tables $tables]]]
} -result {`celldefine
module INV_X2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (5, 0.5);
  endspecify
endmodule
`endcelldefine
}

test liberty-ff {the ff cell's Liberty has its state, constraints and pulse width} -body {
    set file [file join [temporaryDirectory] ff_typ.lib]
    ::liberty::write $file ff_typ typ [list [ff_cell]]
    set text [::irloop::read_file $file]
    set found {}
    foreach pattern {
        "ff (IQ, IQN) \{"
        {clocked_on : "CK";}
        {clock : true;}
        {max_transition : 0.35;}
        {timing_type : setup_rising;}
        {timing_type : hold_rising;}
        {timing_type : min_pulse_width;}
        {timing_type : rising_edge;}
        {lu_table_template (constraint_3x3)}
        {power_lut_template (passive_5)}
    } {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test liberty-comb-header {a library without an ff cell has no ff templates} -body {
    string first constraint_3x3 [::liberty::header x typ [list [dict create kind combinational]]]
} -result -1

test liberty-sta {OpenSTA reads the ff Liberty without a warning} -body {
    set file [file join [temporaryDirectory] ff_typ.lib]
    ::liberty::write $file ff_typ typ [list [ff_cell]]
    set script [makeFile [format {read_liberty %s
puts "cells [llength [get_full_name [get_lib_cells ff_typ/*]]]"
} $file] sta_read.tcl]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase -line {^.*(warning|error).*$} $output] [string trim $output]
} -result {0 {cells 1}}

test liberty-yosys {Yosys reads the ff Liberty without a warning} -body {
    set file [file join [temporaryDirectory] ff_typ.lib]
    ::liberty::write $file ff_typ typ [list [ff_cell]]
    set output [exec yosys -q -p "read_liberty -lib $file" 2>@1]
    string trim $output
} -result {}

test verilog-iverilog {Icarus captures D on the rising CK through the specify delays} -body {
    set model [file join [temporaryDirectory] ff.v]
    ::verilog::write $model [list [ff_cell]]
    set bench [makeFile {
`timescale 1ns/1ps
module bench;
  reg D = 0, CK = 0;
  wire Q;
  FF_X1 dut (.D(D), .CK(CK), .Q(Q));
  initial begin
    #1 CK = 1; #1 CK = 0; D = 1; #1 CK = 1; #0.2 $display("early %b", Q);
    #0.2 $display("late %b", Q); #1 CK = 0; D = 0; #1 $display("held %b", Q);
    $finish;
  end
endmodule
} bench.v]
    set binary [file join [temporaryDirectory] ff_bench]
    exec iverilog -gspecify -o $binary $bench $model 2>@1
    lmap line [split [string trim [exec vvp -n $binary]] \n] {
        if {![regexp {^(early|late|held)} $line]} continue
        set line
    }
} -result {{early 0} {late 1} {held 1}}

foreach name {ff_typ.lib ff.v ff_bench} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
