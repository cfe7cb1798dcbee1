package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root irloop]
package require irloop
set cases [file join $root tests cases loop]

proc slurp {file} {
    set handle [open $file rb]
    set text [read $handle]
    close $handle
    return $text
}

proc refusal {script} {
    catch {uplevel 1 $script} message
    return $message
}

# options

foreach {name arguments message} {
    no-cell      {-load 16}                                {irloop: run: -cell names no cell}
    unknown-cell {-cell FOO_X1}                            {irloop: unknown cell 'FOO_X1'}
    garbled-cell {-cell tgpl_x1}                           {irloop: unknown cell 'tgpl_x1'}
    no-topology  {-cell CSP3L_X1}                          {irloop: topology 'csp3l' is not built yet}
    no-latch     {-cell INV_X2}                            {irloop: run: INV_X2 is no latch, and the loop sizes latches only}
    load-zero    {-cell TGPL_X1 -load 0}                   {irloop: run: the load must be a count of minimum inverters above zero, not '0'}
    load-below   {-cell TGPL_X1 -load -16}                 {irloop: run: the load must be a count of minimum inverters above zero, not '-16'}
    load-word    {-cell TGPL_X1 -load many}                {irloop: run: the load must be a count of minimum inverters above zero, not 'many'}
    metric       {-cell TGPL_X1 -metric ED4}               {irloop: run: the metric must be ED, ED2 or ED3, not 'ED4'}
    metric-case  {-cell TGPL_X1 -metric ed3}               {irloop: run: the metric must be ED, ED2 or ED3, not 'ed3'}
    no-corners   {-cell TGPL_X1 -corners {}}               {irloop: run: -corners lists no corner}
    corner       {-cell TGPL_X1 -corners {typ nokit_corner}} {irloop: run: unknown corner 'nokit_corner'}
    corner-twice {-cell TGPL_X1 -corners {typ typ}}        {irloop: run: corner typ is listed twice}
    iter-zero    {-cell TGPL_X1 -iter 0}                   {irloop: run: -iter must be a count of one or more, not '0'}
    iter-half    {-cell TGPL_X1 -iter 1.5}                 {irloop: run: -iter must be a count of one or more, not '1.5'}
    start        {-cell TGPL_X1 -start random}             {irloop: run: the only start is logical_effort, not 'random'}
    jobs         {-cell TGPL_X1 -jobs 0}                   {irloop: run: -jobs must be a count of one or more, not '0'}
    candidates   {-cell TGPL_X1 -candidates 0}             {irloop: run: -candidates must be a count of one or more, not '0'}
    option       {-cell TGPL_X1 -seed 1}                   {irloop: run: unknown option -seed}
    no-value     {-cell TGPL_X1 -iter}                     {irloop: run: option -iter has no value}
} {
    test run-option-$name "a bad option stops the run with one line: $arguments" -body {
        refusal [list irloop::run {*}$arguments]
    } -result $message
}

test run-defaults {defaults: 16 loads for X1, ED3, typ and slow, 12 iterations} -body {
    set job [::irloop::run::options {-cell TGPL_X1 -jobs 2}]
    list [dict get $job load] [dict get $job metric] [dict get $job power] [dict get $job corners] \
        [dict get $job iter] [dict get $job line]
} -result {16 ED3 3 {typ slow} 12 {irloop::run -cell TGPL_X1 -load 16 -metric ED3 -corners {typ slow} -iter 12}}

test run-corner-names {corner names of the kit are taken in their short form} -body {
    dict get [::irloop::run::options {-cell TGPL_X1 -corners slow_1p08V_125C -jobs 1}] corners
} -result slow

test run-groups {the free groups are the topology's drawing range at the load} -body {
    set job [::irloop::run::options {-cell TGPL_X1 -load 64 -jobs 1}]
    list [dict keys [dict get $job groups]] [format %.3f [dict get $job start output]]
} -result {{input output gate delay window} 6.197}

test run-recipes {the release recipes: every latch for ED3 at both corners, X1 at 16 loads and X4 at 64, each held to its candidate count} -body {
    set recipes [::irloop::data_body [slurp [file join $root cells recipes.tcl]]]
    lmap {cell options} $recipes {
        list $cell [dict get $options -load] [dict get $options -metric] [dict get $options -corners] [dict get $options -iter] \
            [dict get $options -candidates]
    }
} -result {{TGPL_X1 16 ED3 {typ slow} 12 110} {CP3L_X1 16 ED3 {typ slow} 12 75} {CSP3L_X1 16 ED3 {typ slow} 12 75} {TGPL_X4 64 ED3 {typ slow} 12 110} {CP3L_X4 64 ED3 {typ slow} 12 75} {CSP3L_X4 64 ED3 {typ slow} 12 75}}

test run-recipe-missing {a cell without a recipe stops with one line} -body {
    refusal {irloop::recipe INV_X2}
} -match glob -result {irloop: recipe: */cells/recipes.tcl holds no recipe for INV_X2}

# recorded candidates: a real run's history serves every measurement

set recorded [file join $cases TGPL_X1_typ_iter2.tsv]
set arguments {-cell TGPL_X1 -load 16 -metric ED3 -corners typ -iter 2 -jobs 2}
set line {irloop::run -cell TGPL_X1 -load 16 -metric ED3 -corners typ -iter 2}

proc served {} {
    return [::irloop::run::read_history $::recorded [::irloop::run::options $::arguments]]
}

# the evaluator from the history; STOP_AFTER metric calls it stops as a
# killed run would
proc serve {stop_after job what argument} {
    global served calls
    if {$what eq "metric"} {
        if {[incr calls(metric)] > $stop_after} {
            error "interrupted"
        }
        set results [dict create]
        foreach candidate $argument {
            lappend calls(ids) [dict get $candidate id]
            dict set results [dict get $candidate id] [dict get $served [dict get $candidate key] measured]
        }
        return $results
    }
    lappend calls(ids) check:[dict get $argument id]
    return [dict get $served [dict get $argument key] checked]
}

proc with_recorded {stop_after script} {
    global served calls
    set served [served]
    array unset calls
    set calls(metric) 0
    set calls(ids) {}
    rename ::irloop::run::evaluate ::irloop::run::evaluate_real
    proc ::irloop::run::evaluate {job what argument} "serve $stop_after \$job \$what \$argument"
    set failed [catch {uplevel 1 $script} result options]
    rename ::irloop::run::evaluate {}
    rename ::irloop::run::evaluate_real ::irloop::run::evaluate
    return -options $options $result
}

proc quiet {script} {
    set channel [open /dev/null w]
    set saved [info commands ::puts]
    rename ::puts ::puts_real
    proc ::puts {args} {
        if {[llength $args] == 1} {
            return
        }
        ::puts_real {*}$args
    }
    set failed [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::puts_real ::puts
    close $channel
    return -options $options $result
}

proc history {into} {
    return [slurp [file join $into irloop TGPL_X1 history.tsv]]
}

# history rows without the seconds column, which differ between runs
proc rows {text} {
    set names [split [lindex [split $text \n] 1] \t]
    set at [lsearch $names seconds]
    return [lmap line [lrange [split [string trim $text] \n] 2 end] {lreplace [split $line \t] $at $at}]
}

# the distinct widths of a history
proc widths {text} {
    set names [split [lindex [split $text \n] 1] \t]
    set at [lsearch $names widths]
    return [lsort -unique [lmap line [lrange [split [string trim $text] \n] 2 end] {lindex [split $line \t] $at}]]
}

test run-replay {the recorded run replayed gives its own history} -body {
    set into [makeDirectory replay]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $into}}
    expr {[rows [history $into]] eq [rows [slurp $recorded]]}
} -result 1

test run-interrupted {a run stopped in its second metric batch leaves its record untouched and its start in the history} -body {
    set into [makeDirectory stopped]
    file mkdir [file join $into cells TGPL_X1]
    set record [file join $into cells TGPL_X1 TGPL_X1.sizes.tcl]
    file copy -force [file join $root cells TGPL_X1 TGPL_X1.sizes.tcl] $record
    set before [slurp $record]
    set message [refusal {quiet {with_recorded 1 {irloop::run {*}$arguments -into $into}}}]
    list $message [expr {[slurp $record] eq $before}] [llength [rows [history $into]]]
} -result {interrupted 1 1}

test run-resume {a run stopped in its third metric batch resumes to the whole run's history and record, measuring the other 19 of 27 widths only} -body {
    set whole [makeDirectory whole]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $whole}}
    set stopped [makeDirectory resumed]
    catch {quiet {with_recorded 2 {irloop::run {*}$arguments -into $stopped}}}
    set before [widths [history $stopped]]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $stopped -resume}}
    set same_history [expr {[rows [history $stopped]] eq [rows [history $whole]]}]
    set record_whole [dict get [::irloop::record::read TGPL_X1 [file join $whole cells TGPL_X1 TGPL_X1.sizes.tcl]] devices]
    set record_resumed [dict get [::irloop::record::read TGPL_X1 [file join $stopped cells TGPL_X1 TGPL_X1.sizes.tcl]] devices]
    set fresh [lsearch -all -inline -not $calls(ids) check:*]
    list $same_history [expr {$record_whole eq $record_resumed}] \
        [llength $before] [llength $fresh] [llength [widths [history $whole]]]
} -result {1 1 8 19 27}

test run-result-record {the record of a run names it, keeps the start's figures and holds no figures of its own} -body {
    set into [makeDirectory recorded_result]
    file mkdir [file join $into cells TGPL_X1]
    file copy -force [file join $root cells TGPL_X1 TGPL_X1.sizes.tcl] [file join $into cells TGPL_X1]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $into}}
    set record [::irloop::record::read TGPL_X1 [file join $into cells TGPL_X1 TGPL_X1.sizes.tcl]]
    list [dict get $record run command] [dict exists $record start_figures] [dict exists $record figures] \
        [string match "# generated by irloop::run *" [slurp [file join $into cells TGPL_X1 TGPL_X1.sizes.tcl]]]
} -result [list $line 1 0 1]

test run-resume-nothing {-resume with no history stops} -body {
    set into [makeDirectory empty]
    refusal {irloop::run {*}$arguments -into $into -resume}
} -match glob -result {irloop: run TGPL_X1: nothing to resume, */history.tsv does not exist}

test run-resume-other {a history of other arguments is not resumed} -body {
    set job [::irloop::run::options $arguments]
    dict set job line {irloop::run -cell TGPL_X1 -load 16 -metric ED -corners typ -iter 2}
    refusal {::irloop::run::read_history $recorded $job}
} -match glob -result {irloop: run: * is the history of 'irloop::run -cell TGPL_X1 -load 16 -metric ED3 -corners typ -iter 2', not of 'irloop::run -cell TGPL_X1 -load 16 -metric ED -corners typ -iter 2'}

test run-history-garbled {a history line with a column missing stops the resume} -body {
    set lines [split [string trim [slurp $recorded]] \n]
    set row [split [lindex $lines 3] \t]
    lset lines 3 [join [lrange $row 0 end-1] \t]
    set file [makeFile [join $lines \n] garbled.tsv]
    refusal {::irloop::run::read_history $file [::irloop::run::options $arguments]}
} -match glob -result {irloop: run: line 4 of */garbled.tsv is garbled}

test run-history-not-a-result {a history whose measured column is no result stops the resume} -body {
    set lines [split [string trim [slurp $recorded]] \n]
    set row [split [lindex $lines 2] \t]
    lset row end-1 {figures}
    lset lines 2 [join $row \t]
    set file [makeFile [join $lines \n] notresult.tsv]
    refusal {::irloop::run::read_history $file [::irloop::run::options $arguments]}
} -match glob -result {irloop: run: line 3 of */notresult.tsv is garbled}

# the history's own line with one field changed
proc changed_history {name column value} {
    set lines [split [string trim [slurp $::recorded]] \n]
    set names [split [lindex $lines 1] \t]
    set row [split [lindex $lines 3] \t]
    lset row [lsearch $names $column] $value
    lset lines 3 [join $row \t]
    return [makeFile [join $lines \n] $name]
}

test run-history-no-phase {a history without the phase column stops the resume} -body {
    set lines [split [string trim [slurp $recorded]] \n]
    set file [makeFile [join [lmap line $lines {
        if {[string match #* $line]} {set line} else {join [lrange [split $line \t] 1 end] \t}
    }] \n] nophase.tsv]
    refusal {::irloop::run::read_history $file [::irloop::run::options $arguments]}
} -match glob -result {irloop: run: */nophase.tsv has no phase column}

test run-history-phase-unknown {a history row of an unknown phase stops the resume} -body {
    set file [changed_history phase.tsv phase climb]
    refusal {::irloop::run::read_history $file [::irloop::run::options $arguments]}
} -match glob -result {irloop: run: line 4 of */phase.tsv has an unknown phase 'climb'}

test run-history-move-unknown {a history row of an unknown move stops the resume} -body {
    set file [changed_history move.tsv move {input up}]
    refusal {::irloop::run::read_history $file [::irloop::run::options $arguments]}
} -match glob -result {irloop: run: line 4 of */move.tsv has an unknown move 'input up'}

test run-resume-family {a run stopped in its family batch resumes to the whole run's history} -body {
    set whole [makeDirectory whole_family]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $whole}}
    set stopped [makeDirectory resumed_family]
    set message [refusal {quiet {with_recorded 1 {irloop::run {*}$arguments -into $stopped}}}]
    set phases [lsort -unique [lmap row [rows [history $stopped]] {lindex $row 0}]]
    quiet {with_recorded 1000 {irloop::run {*}$arguments -into $stopped -resume}}
    list $message $phases [expr {[rows [history $stopped]] eq [rows [history $whole]]}]
} -result {interrupted start 1}

test run-no-family {a topology whose range names no input group gives no family and stops the run} -body {
    rename ::irloop::topology::tgpl::range ::irloop::topology::tgpl::range_real
    proc ::irloop::topology::tgpl::range {drive load} {
        set declared [range_real $drive $load]
        dict set declared family input {}
        return $declared
    }
    set message [refusal {::irloop::run::options {-cell TGPL_X1 -jobs 1}}]
    rename ::irloop::topology::tgpl::range {}
    rename ::irloop::topology::tgpl::range_real ::irloop::topology::tgpl::range
    set message
} -result {irloop: topology tgpl gives no logical-effort family: its drawing range names no input group}

test run-family-no-rule {a group of the family without an exponent stops the run} -body {
    rename ::irloop::topology::tgpl::range ::irloop::topology::tgpl::range_real
    proc ::irloop::topology::tgpl::range {drive load} {
        set declared [range_real $drive $load]
        dict set declared family follow {output {}}
        return $declared
    }
    set message [refusal {::irloop::run::options {-cell TGPL_X1 -jobs 1}}]
    rename ::irloop::topology::tgpl::range {}
    rename ::irloop::topology::tgpl::range_real ::irloop::topology::tgpl::range
    set message
} -result {irloop: topology tgpl gives no rule for group output of its logical-effort family}

# wiring capacitance of the probe nets

test run-wiring {X sums to 2.25 fF and CP to 3.5 fF, a pF value and a net on either node included} -body {
    ::irloop::run::wiring [file join $cases wiring.spice] {X CP}
} -result {X 2.2500 CP 3.5000}

test run-wiring-order {the nets come back in the order asked} -body {
    ::irloop::run::wiring [file join $cases wiring.spice] {CP X}
} -result {CP 3.5000 X 2.2500}

test run-wiring-missing {a probe net that the netlist lacks stops the candidate} -body {
    refusal {::irloop::run::wiring [file join $cases wiring.spice] {X CPN}}
} -match glob -result {irloop: run: */wiring.spice has no net CPN}

test run-wiring-garbled {a capacitor without a value in farads stops the candidate} -body {
    set file [makeFile "X0 VDD X CP VDD sg13_lv_pmos w=0.15u l=0.13u\nC0 X VSS lots\n" garbled_wiring.spice]
    refusal {::irloop::run::wiring $file X}
} -match glob -result {irloop: run: capacitor C0 of */garbled_wiring.spice has no value in farads ('lots')}

# candidate folders

test run-result-missing {a candidate whose Magic runs stopped is a rejection with the log's last line} -body {
    set folder [makeDirectory i01c04]
    makeFile "Loading DRC CIF style.\nSegmentation fault\n" metric.log $folder
    ::irloop::run::result TGPL_X1 $folder
} -result {rejected {its Magic run stopped before a result (Segmentation fault)} seconds 0 folder i01c04}

test run-result-garbled {a garbled result file stops the run} -body {
    set folder [makeDirectory i01c05]
    makeFile "figures" result.tcl $folder
    refusal {::irloop::run::result TGPL_X1 $folder}
} -match glob -result {irloop: run: the result of candidate i01c05 is garbled (*/result.tcl)}

test run-tie-bulks {the NWell and the substrate become VDD and VSS, and every device is post-layout} -body {
    set file [makeFile [slurp [file join $cases extracted.spice]] tied.spice]
    ::irloop::run::tie_bulks $file
    lrange [split [slurp $file] \n] 3 7
} -result {{X0 VDD X a_266_863# VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0} {X1 VSS a_1205_474# a_1146_78# VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0} {C0 a_1205_474# VDD 0.16549f} {C1 VDD VDD 0.37697f} {C2 Q VSS 0.05f}}

test run-tie-shared {an nmos and a pmos on one bulk node stop the run} -body {
    set file [makeFile [slurp [file join $cases shared_bulk.spice]] shared.spice]
    refusal {::irloop::run::tie_bulks $file}
} -match glob -result {irloop: run: */shared.spice has nmos and pmos on one bulk node w_0_504#}

test run-tie-empty {a netlist without devices stops the run} -body {
    set file [makeFile ".subckt TGPL_X1 D CK Q VDD VSS\n.ends\n" empty.spice]
    refusal {::irloop::run::tie_bulks $file}
} -match glob -result {irloop: run: */empty.spice holds no sg13_lv device}

test run-defect {a refusal inside the range is written to the run's defects.txt} -body {
    set dir [makeDirectory defects]
    file delete [file join $dir defects.txt]
    set job [dict create cell TGPL_X1 load 16 dir $dir into $dir]
    set row [dict create id i02c03 key "M1 0.30/1, M2 0.15/1" \
        measured {rejected {the generator refused it: no channel track for net X} defect 1 seconds {}}]
    quiet {::irloop::run::defect $job $row}
    slurp [file join $dir defects.txt]
} -result "TGPL_X1_L16_I02C03\tM1 0.30/1, M2 0.15/1\tthe generator refused it: no channel track for net X\n"

test run-reason-kinds {rejections are counted by their kind in the sizes record} -body {
    lmap reason {
        {Magic DRC: 1 errors, Metal1 width < 0.16 (M1.a) (1)}
        {the generator refused it: no channel track}
        {extraction failed: no netlist written}
        {slow: no capture of a rising D at slow}
        {typ: no defined minimum D-Q of a falling D at typ}
        {hold at slow 740.00 ps, later than the start's 622.99 ps plus a quarter of its 459.03 ps pulse (737.75 ps)}
        {its Magic run stopped before a result (Segmentation fault)}
        {measure failed: irloop: measure TGPL_X1 at typ: ngspice stopped early}
        {something new}
    } {::irloop::run::reason_kind $reason}
} -result {drc refused extraction capture dq_min hold crash measure other}

# a candidate's second Magic run on a layout of the case
proc second_run {case} {
    set folder [makeDirectory $case]
    file copy -force [file join $::cases $case TGPL_X1.mag] $folder
    set script [file join $folder metric.tcl]
    set handle [open $script w]
    puts $handle [list ::irloop::run::metric_candidate $folder TGPL_X1 16 typ]
    close $handle
    set kit $::env(PDK_ROOT)
    catch {exec env IRLOOP_SCRIPT=$script magic -dnull -noconsole -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $::root loop.tcl] < /dev/null > [file join $folder metric.log] 2>@1}
    return [::irloop::run::result TGPL_X1 $folder]
}

test run-extraction-fails {a layout that extracts to no device is a recorded rejection} -body {
    dict get [second_run no_devices] rejected
} -match glob -result {extraction failed: irloop: run: */TGPL_X1.spice holds no sg13_lv device}

test run-drc-fails {a layout with a Metal1 sliver is rejected by Magic's DRC} -body {
    dict get [second_run sliver] rejected
} -match glob -result {Magic DRC: * errors, *Metal1*}

cleanupTests
