# run: the sizing loop; every candidate is drawn, checked with Magic's DRC,
# extracted and measured in its own folder by its own Magic processes

namespace eval ::irloop::run {
    variable powers {ED 1 ED2 2 ED3 3}
    variable magicrc {ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc}
}

proc ::irloop::run {args} {
    set job [run::options $args]
    set cell [dict get $job cell]
    set dir [dict get $job dir]
    set history [file join $dir history.tsv]
    set cache [dict create]
    set ::irloop::run::told [dict create]
    if {[dict get $job resume]} {
        if {![file exists $history]} {
            ::irloop::fail "run $cell: nothing to resume, $history does not exist"
        }
        set cache [run::read_history $history $job]
        puts "irloop: resuming $cell from $history, [dict size $cache] widths measured"
    } else {
        file delete -force {*}[glob -nocomplain -directory $dir history.tsv defects.txt i*c*]
    }
    file mkdir $dir
    dict set job cache $cache
    dict set job report [list ::irloop::run::report $job]
    dict set job sizes [list ::irloop::range::sizes $cell [dict get $job load]]
    set started [run::clock_seconds]
    set result [optimise::search $job [list ::irloop::run::evaluate $job]]
    set seconds [expr {[run::clock_seconds] - $started}]
    run::store $job $result $seconds
    return [dict get $result best id]
}

proc ::irloop::run::clock_seconds {} {
    # Magic's Tcl has no clock command
    return [exec date +%s]
}

# options and their defaults as a job; every bad value is a one-line error
proc ::irloop::run::options {arguments} {
    variable powers
    set cell ""
    set load ""
    set metric ED3
    set corners {typ slow}
    set iter 12
    set start logical_effort
    set jobs ""
    set resume 0
    set count 1000000
    set into $::irloop::home
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "-resume"} {
            set resume 1
            continue
        }
        if {![llength $arguments]} {
            ::irloop::fail "run: option $option has no value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -cell       { set cell $value }
            -load       { set load $value }
            -metric     { set metric $value }
            -corners    { set corners $value }
            -iter       { set iter $value }
            -start      { set start $value }
            -jobs       { set jobs $value }
            -candidates { set count $value }
            -into       { set into [file normalize $value] }
            default     { ::irloop::fail "run: unknown option $option" }
        }
    }

    if {$cell eq ""} {
        ::irloop::fail "run: -cell names no cell"
    }
    set space [::irloop::topology::for_cell $cell]
    if {[info commands ${space}::model] eq "" || [dict get [${space}::model] kind] ne "ff"} {
        ::irloop::fail "run: $cell is no latch, and the loop sizes latches only"
    }
    if {$load eq ""} {
        set load [expr {16 * [::irloop::effort::drive $cell]}]
    }
    if {![string is double -strict $load] || $load <= 0} {
        ::irloop::fail "run: the load must be a count of minimum inverters above zero, not '$load'"
    }
    if {![dict exists $powers $metric]} {
        ::irloop::fail "run: the metric must be ED, ED2 or ED3, not '$metric'"
    }
    if {[catch {llength $corners}] || ![llength $corners]} {
        ::irloop::fail "run: -corners lists no corner"
    }
    set shorts {}
    foreach corner $corners {
        if {[catch {::corners::get $corner}]} {
            ::irloop::fail "run: unknown corner '$corner'"
        }
        set short [::corners::short $corner]
        if {$short in $shorts} {
            ::irloop::fail "run: corner $short is listed twice"
        }
        lappend shorts $short
    }
    if {![string is integer -strict $iter] || $iter < 1} {
        ::irloop::fail "run: -iter must be a count of one or more, not '$iter'"
    }
    if {$start ne "logical_effort"} {
        ::irloop::fail "run: the only start is logical_effort, not '$start'"
    }
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::irloop::fail "run: -jobs must be a count of one or more, not '$jobs'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        ::irloop::fail "run: -candidates must be a count of one or more, not '$count'"
    }

    set declared [::irloop::range::declared $cell $load]
    set family [::irloop::range::family $cell $load]
    set dir [file join $into irloop $cell]
    if {$into eq $::irloop::home} {
        set dir [file join $into build irloop $cell]
    }
    set line "irloop::run -cell $cell -load [format %g $load] -metric $metric -corners [list $shorts] -iter $iter"
    if {$count < 1000000} {
        append line " -candidates $count"
    }
    return [dict create cell $cell space $space load $load metric $metric power [dict get $powers $metric] \
        corners $shorts iter $iter jobs $jobs resume $resume count $count into $into dir $dir \
        groups [dict get $declared groups] start [dict get $declared start] line $line \
        family [dict remove $family steps] probes [${space}::probes]]
}

# the evaluator of the optimiser
proc ::irloop::run::evaluate {job what argument} {
    switch -- $what {
        metric { return [metric_all $job $argument] }
        check  { return [check $job $argument] }
    }
    ::irloop::fail "run: unknown evaluation $what"
}

proc ::irloop::run::magic {} {
    variable magicrc
    return [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) {*}$magicrc] \
        [file join $::irloop::home loop.tcl]]
}

# draws, checks, extracts and measures every candidate of LIST for the
# metric at the first corner, each in two Magic runs of its own folder,
# at most -jobs at a time
proc ::irloop::run::metric_all {job list} {
    variable running 0
    set cell [dict get $job cell]
    set corner [lindex [dict get $job corners] 0]
    set waiting {}
    foreach candidate $list {
        set id [dict get $candidate id]
        set folder [file join [dict get $job dir] $id]
        file delete -force $folder
        file mkdir $folder
        set record [dict create cell $cell topology [::irloop::topology::of $cell] \
            start [dict create load [dict get $job load]] devices [dict get $candidate sizes]]
        ::irloop::write_file [file join $folder $cell.sizes.tcl] \
            [::irloop::record::format_record $record "generated by irloop::run: candidate $id of $cell"]
        ::irloop::write_file [file join $folder draw.tcl] "[list ::irloop::run::draw_candidate $folder $cell]\n"
        ::irloop::write_file [file join $folder metric.tcl] \
            "[list ::irloop::run::metric_candidate $folder $cell [dict get $job load] $corner]\n"
        lappend waiting $id $folder
    }

    set magic [join [lmap word [magic] {format '%s' $word}]]
    while {[llength $waiting] || $running} {
        while {$running < [dict get $job jobs] && [llength $waiting]} {
            set waiting [lassign $waiting id folder]
            set script "cd '$folder' && IRLOOP_SCRIPT=draw.tcl $magic < /dev/null > draw.log 2>&1;"
            append script " IRLOOP_SCRIPT=metric.tcl $magic < /dev/null > metric.log 2>&1; exit 0"
            set pipe [open |[list sh -c $script] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::irloop::run::finished $pipe]
            incr running
        }
        vwait ::irloop::run::running
    }

    set results [dict create]
    foreach candidate $list {
        set id [dict get $candidate id]
        dict set results $id [result $cell [file join [dict get $job dir] $id]]
    }
    return $results
}

proc ::irloop::run::finished {pipe} {
    variable running
    if {[::irloop::pipe_status $pipe] < 0} {
        return
    }
    incr running -1
}

# what a candidate's folder holds: {figures F seconds S folder ID} or
# {rejected REASON seconds S folder ID ?defect 1?}
proc ::irloop::run::result {cell folder} {
    set file [file join $folder result.tcl]
    set id [file tail $folder]
    if {![file exists $file]} {
        set last ""
        foreach log {metric.log draw.log} {
            set path [file join $folder $log]
            if {[file exists $path]} {
                set last [lindex [split [string trim [::irloop::read_file $path]] \n] end]
                break
            }
        }
        return [dict create rejected "its Magic run stopped before a result ($last)" seconds 0 folder $id]
    }
    set text [::irloop::read_file $file]
    if {[catch {dict size $text}] || !([dict exists $text figures] || [dict exists $text rejected])
            || ![dict exists $text seconds]} {
        ::irloop::fail "run: the result of candidate $id is garbled ($file)"
    }
    dict set text folder $id
    return $text
}

# in the candidate's first Magic run: the layout, or the generator's refusal
proc ::irloop::run::draw_candidate {folder cell} {
    set started [exec date +%s%N]
    cd $folder
    set record [::irloop::record::read $cell [file join $folder $cell.sizes.tcl]]
    set space [::irloop::topology::for_cell $cell]
    set sizes [dict get $record devices]
    if {[catch {
        ${space}::check $cell $sizes
        ::irloop::range::check $cell $record
    } message]} {
        write_result $folder [dict create rejected "outside its drawing range: $message" \
            seconds [since $started]]
        return
    }
    if {[catch {
        ${space}::draw $cell $sizes
        cellname timestamp $cell 1
        save $cell
    } message]} {
        write_result $folder [dict create rejected "the generator refused it: [lindex [split $message \n] 0]" \
            defect 1 seconds [since $started]]
        return
    }
    ::irloop::write_file [file join $folder draw.seconds] "[since $started]\n"
}

proc ::irloop::run::since {started} {
    return [format %.1f [expr {([exec date +%s%N] - $started) / 1e9}]]
}

proc ::irloop::run::write_result {folder result} {
    ::irloop::write_file [file join $folder result.tcl] "$result\n"
}

# in the candidate's second Magic run, on the saved layout: Magic's DRC,
# extraction with wiring capacitance, and the metric at the first corner.
# The layout is drawn and checked in separate runs because Magic 8.3
# crashed in drc catchup on a cell drawn in the same session.
proc ::irloop::run::metric_candidate {folder cell load corner} {
    cd $folder
    if {[file exists result.tcl]} {
        return
    }
    set seconds [dict create draw 0]
    if {[file exists draw.seconds]} {
        dict set seconds draw [string trim [::irloop::read_file draw.seconds]]
    }
    if {![file exists $cell.mag]} {
        write_result $folder [dict create rejected "the generator wrote no layout" seconds $seconds]
        return
    }

    set started [exec date +%s%N]
    load $cell
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        # drc listall reads the box, which drc check leaves elsewhere
        select top cell
        lassign [box values] x1 y1 x2 y2
        set margin [expr {($x2 - $x1 + $y2 - $y1) / 4.0}]
        box values [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        set rules {}
        foreach {why boxes} [drc listall why] {
            lappend rules "$why ([llength $boxes])"
        }
        write_result $folder [dict create rejected "Magic DRC: $errors errors, [join $rules {; }]" \
            seconds $seconds]
        return
    }
    if {[catch {
        extract do local
        extract no resistance
        extract do aliases
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -o $cell.spice
        if {![file exists $cell.spice] || [file size $cell.spice] == 0} {
            error "no netlist written"
        }
        tie_bulks [file join $folder $cell.spice]
        set wiring [wiring [file join $folder $cell.spice] [[::irloop::topology::for_cell $cell]::probes]]
    } message]} {
        write_result $folder [dict create rejected "extraction failed: [lindex [split $message \n] 0]" \
            seconds $seconds]
        return
    }
    dict set seconds extract [since $started]

    set started [exec date +%s%N]
    set failed [catch {::irloop::measure $cell -netlist [file join $folder $cell.spice] \
        -layout [file join $folder $cell.mag] -corners [list $corner] -load $load -set metric \
        -dir [file join $folder metric] -jobs 1} measured]
    dict set seconds measure [since $started]
    if {$failed} {
        write_result $folder [dict create rejected "measure failed: [lindex [split $measured \n] 0]" \
            seconds $seconds]
        return
    }
    set figures [dict get $measured $corner]
    if {[dict exists $figures rejected]} {
        write_result $folder [dict create rejected "$corner: [dict get $figures rejected]" seconds $seconds]
        return
    }
    write_result $folder [dict create figures [dict remove $figures seconds] wiring $wiring seconds $seconds]
}

# the extracted capacitance on each of NETS in fF, every capacitor that
# touches it counted once, to whatever node its other end is on
proc ::irloop::run::wiring {netlist nets} {
    set scale {a 1e-3 f 1 p 1e3 n 1e6 u 1e9}
    set total [dict create]
    set seen [dict create]
    foreach line [split [::irloop::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*.+]*} [lindex $words 0]]} {
            continue
        }
        foreach net [lrange $words 1 end] {
            dict set seen $net 1
        }
        if {![string match {[Cc]*} [lindex $words 0]]} {
            continue
        }
        lassign $words name one other value
        if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?$} $value -> number unit]
                || ![string is double -strict $number]} {
            ::irloop::fail "run: capacitor $name of $netlist has no value in farads ('$value')"
        }
        set femto [expr {$number * ($unit eq "" ? 1e15 : [dict get $scale [string tolower $unit]])}]
        foreach net [lsort -unique [list $one $other]] {
            dict set total $net [expr {[dict exists $total $net] ? [dict get $total $net] + $femto : $femto}]
        }
    }
    set result [dict create]
    foreach net $nets {
        if {![dict exists $seen $net]} {
            ::irloop::fail "run: $netlist has no net $net"
        }
        dict set result $net [format %.4f [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]]
    }
    return $result
}

# A row cell has no taps of its own, so Magic leaves its NWell and the
# substrate as nodes of their own; the row's taps tie them to VDD and VSS.
# The extracted wiring replaces the models' layout estimate (pre_layout).
proc ::irloop::run::tie_bulks {netlist} {
    set pattern {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(n|p)mos)(\s.*)?$}
    set text [::irloop::read_file $netlist]
    set rename [dict create]
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> name drain gate source bulk model kind]} {
            set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
            if {[dict exists $rename $bulk] && [dict get $rename $bulk] ne $supply} {
                ::irloop::fail "run: $netlist has nmos and pmos on one bulk node $bulk"
            }
            dict set rename $bulk $supply
        }
    }
    if {![dict size $rename]} {
        ::irloop::fail "run: $netlist holds no sg13_lv device"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[string match {[XC]*} $line]} {
            set line [join [lmap word [split $line " "] {
                expr {[dict exists $rename $word] ? [dict get $rename $word] : $word}
            }] " "]
            if {[regexp $pattern $line]} {
                append line " pre_layout=0"
            }
        }
        lappend lines $line
    }
    ::irloop::write_file $netlist [join $lines \n]
}

# the rejection set of one candidate, on the netlist of the folder where
# its widths were measured: hold at every corner, capture and the least
# D-Q at the others
proc ::irloop::run::check {job candidate} {
    set cell [dict get $job cell]
    set folder [file join [dict get $job dir] [dict get $candidate measured folder]]
    set corners [dict get $job corners]
    set started [exec date +%s%N]
    set failed [catch {::irloop::measure $cell -netlist [file join $folder $cell.spice] \
        -layout [file join $folder $cell.mag] -corners $corners -load [dict get $job load] -set reject \
        -dir [file join $folder check] -jobs [expr {min([dict get $job jobs], [llength $corners])}]} measured]
    set seconds [dict create check [since $started]]
    set id [dict get $candidate id]
    if {$failed} {
        return [dict create rejected "measure failed: [lindex [split $measured \n] 0]" seconds $seconds folder $id]
    }
    set figures [dict create]
    dict for {corner values} $measured {
        dict set figures $corner [dict remove $values seconds]
    }
    return [dict create figures $figures seconds $seconds folder $id]
}

# history

proc ::irloop::run::columns {job} {
    set corners [dict get $job corners]
    set first [lindex $corners 0]
    set names [list phase iteration candidate move step {*}[dict keys [dict get $job groups]] \
        dq_min_ps@$first energy25_fJ@$first metric relative]
    foreach corner $corners {
        if {$corner ne $first} {
            lappend names dq_min_ps@$corner
        }
        lappend names hold_ps@$corner
    }
    foreach net [dict get $job probes] {
        lappend names wire_fF@$net
    }
    lappend names verdict reason seconds widths measured checked
    return $names
}

proc ::irloop::run::history_text {job rows} {
    set corners [dict get $job corners]
    set first [lindex $corners 0]
    set text "# [dict get $job line]\n"
    append text [join [columns $job] \t]\n
    set reference [dict get [lindex $rows 0] metric]
    foreach row $rows {
        set line [list [dict get $row phase] [dict get $row iteration] [dict get $row id] [dict get $row move] \
            [format %.5g [dict get $row step]]]
        dict for {group value} [dict get $row values] {
            lappend line [format %.4f $value]
        }
        set measured [dict get $row measured]
        set figures [expr {[dict exists $measured figures] ? [dict get $measured figures] : {}}]
        lappend line [field $figures dq_min_ps]
        lappend line [expr {$figures ne {} ? [::irloop::optimise::energy25 $figures] : "-"}]
        set metric [dict get $row metric]
        lappend line [expr {$metric eq "" ? "-" : [format %.6g $metric]}]
        lappend line [expr {$metric eq "" || $reference eq "" ? "-" : [format %.4f [expr {$metric / $reference}]]}]
        set checked [dict get $row checked]
        foreach corner $corners {
            set values {}
            if {[dict exists $checked figures $corner]} {
                set values [dict get $checked figures $corner]
            }
            if {$corner ne $first} {
                lappend line [field $values dq_min_ps]
            }
            lappend line [field $values hold_ps]
        }
        set wiring [expr {[dict exists $measured wiring] ? [dict get $measured wiring] : {}}]
        foreach net [dict get $job probes] {
            lappend line [field $wiring $net]
        }
        set verdict [dict get $row verdict]
        lappend line [expr {$verdict eq "" ? "measured" : $verdict}] [string map {\t " " \n " "} [dict get $row reason]] \
            [seconds $row] [dict get $row key] $measured $checked
        append text [join $line \t]\n
    }
    return $text
}

# the seconds that the candidate's own runs took; widths measured before
# cost nothing
proc ::irloop::run::seconds {row} {
    set total 0.0
    foreach part {measured checked} {
        set result [dict get $row $part]
        if {![dict exists $result seconds] || ([dict exists $result folder] && [dict get $result folder] ne [dict get $row id])} {
            continue
        }
        foreach value [dict values [dict get $result seconds]] {
            set total [expr {$total + $value}]
        }
    }
    return [format %.1f $total]
}

proc ::irloop::run::field {figures key} {
    if {[dict exists $figures $key]} {
        return [dict get $figures $key]
    }
    return "-"
}

# widths -> {measured R ?checked R?} from the rows of a stopped run, which
# must have been started with the same arguments
proc ::irloop::run::read_history {file job} {
    set line [dict get $job line]
    set lines [split [string trimright [::irloop::read_file $file] \n] \n]
    if {[lindex $lines 0] ne "# $line"} {
        ::irloop::fail "run: $file is the history of '[string range [lindex $lines 0] 2 end]', not of '$line'"
    }
    set names [columns $job]
    set header [split [lindex $lines 1] \t]
    foreach column {phase move} {
        if {$column ni $header} {
            ::irloop::fail "run: $file has no $column column"
        }
    }
    if {$header ne $names} {
        ::irloop::fail "run: $file has other columns than this run writes"
    }
    set moves [list start family pattern combined family+ family-]
    foreach group [dict keys [dict get $job groups]] {
        lappend moves $group+ $group-
    }
    set cache [dict create]
    set number 2
    foreach text [lrange $lines 2 end] {
        incr number
        set fields [split $text \t]
        if {[llength $fields] != [llength $names]} {
            ::irloop::fail "run: line $number of $file is garbled"
        }
        set row [dict create]
        foreach name $names value $fields {
            dict set row $name $value
        }
        if {[dict get $row phase] ni {start family search}} {
            ::irloop::fail "run: line $number of $file has an unknown phase '[dict get $row phase]'"
        }
        if {[dict get $row move] ni $moves} {
            ::irloop::fail "run: line $number of $file has an unknown move '[dict get $row move]'"
        }
        foreach part {measured checked} {
            set value [dict get $row $part]
            if {$value eq ""} {
                continue
            }
            if {[catch {dict size $value}] || !([dict exists $value figures] || [dict exists $value rejected])} {
                ::irloop::fail "run: line $number of $file is garbled"
            }
            dict set cache [dict get $row widths] $part $value
        }
    }
    return $cache
}

# history after every measurement, one progress line per decided candidate
proc ::irloop::run::report {job event rows args} {
    set dir [dict get $job dir]
    ::irloop::write_file [file join $dir history.tsv] [history_text $job $rows]
    set cell [dict get $job cell]
    switch -- $event {
        measured {
            variable told
            foreach row $rows {
                set measured [dict get $row measured]
                if {[dict exists $measured defect] && ![dict exists $told [dict get $row key]]} {
                    dict set told [dict get $row key] 1
                    defect $job $row
                }
            }
        }
        decided {
            set reference [dict get [lindex $rows 0] metric]
            foreach row [lrange $rows [lindex $args 0] end] {
                set metric [dict get $row metric]
                set text [expr {$metric eq "" ? "-" : [format "%.4f of the start" [expr {$metric / $reference}]]}]
                set verdict [dict get $row verdict]
                if {[dict get $row reason] ne ""} {
                    append verdict ": [dict get $row reason]"
                }
                puts [format "irloop: %s %s iteration %d candidate %d (%s) %s %s, %s, %s s" $cell \
                    [dict get $row phase] [dict get $row iteration] [dict get $row index] [dict get $row move] \
                    [dict get $job metric] $text $verdict [seconds $row]]
            }
        }
        stop {
            puts "irloop: $cell stops ([lindex $args 0]) after [llength $rows] candidates"
        }
    }
}

# a refusal inside the range is a generator defect: printed, and listed
# as pending where the run sizes the project's own cell
proc ::irloop::run::defect {job row} {
    set cell [dict get $job cell]
    set name [string toupper "${cell}_L[format %g [dict get $job load]]_[dict get $row id]"]
    set reason [dict get $row measured rejected]
    puts "irloop: generator defect: $cell candidate [dict get $row id] ([dict get $row key]) lies inside its drawing range and $reason"
    set file [file join [dict get $job dir] defects.txt]
    set handle [open $file a]
    puts $handle "$name\t[dict get $row key]\t$reason"
    close $handle
    if {[dict get $job into] ne $::irloop::home} {
        return
    }
    set pending [file join $::irloop::home signoff pending]
    set key "irpulse-plan:range:$name"
    if {[string first $key [::irloop::read_file $pending]] < 0} {
        set handle [open $pending a]
        puts $handle [format "%-41s %s" $key "refused inside the drawing range by irloop::run ([dict get $row key]): $reason"]
        close $handle
    }
}

proc ::irloop::run::reason_kind {reason} {
    foreach {pattern kind} {
        {^Magic DRC} drc {generator refused} refused {^outside} range {^extraction} extraction
        {Magic run stopped} crash {^measure failed} measure {no capture} capture
        {no defined minimum} dq_min {^hold at} hold
    } {
        if {[regexp -- $pattern $reason]} {
            return $kind
        }
    }
    return other
}

# the sizes record of the result, beside the start's figures where the
# start is the same; the committed views stay until irloop::emit
proc ::irloop::run::store {job result seconds} {
    set cell [dict get $job cell]
    set best [dict get $result best]
    set rows [dict get $result rows]
    lassign [::irloop::effort::widths $cell [dict get $job load] typ] - - farads wl
    set start [dict create load [dict get $job load] corner typ cinv_fF [format %.4g [expr {$farads * 1e15}]] \
        wl [format %.3f $wl]]
    set reasons [dict create]
    set phases [dict create]
    set moves [dict create]
    foreach row $rows {
        if {[dict get $row verdict] eq "rejected"} {
            dict incr reasons [reason_kind [dict get $row reason]]
        }
        dict incr phases [dict get $row phase]
        regsub {^[a-z]+([+-])$} [dict get $row move] {single\1} move
        if {[string match family* [dict get $row move]]} {
            set move [dict get $row move]
        }
        dict incr moves $move
    }
    set reference [dict get [lindex $rows 0] metric]
    set run [dict create command [dict get $job line] stop [dict get $result stop] \
        iterations [dict get $result iterations] candidates [llength $rows] \
        measured [llength [lsort -unique [lmap row $rows {dict get $row key}]]] phases $phases moves $moves \
        rejected $reasons \
        start_metric [format %.6g $reference] result_metric [format %.6g [dict get $best metric]] \
        gain_pct [format %.2f [expr {100.0 * (1.0 - [dict get $best metric] / $reference)}]] \
        seconds $seconds jobs [dict get $job jobs] history [file join build irloop $cell history.tsv]]
    set record [dict create cell $cell topology [::irloop::topology::of $cell] start $start run $run \
        devices [dict get $best sizes]]

    # the start's figures stay while the start is the same
    set file [::irloop::record::path $cell [dict get $job into]]
    if {![catch {::irloop::record::read $cell $file} old] && [dict exists $old start_figures]
            && [dict exists $old start] && [dict get $old start] eq $start} {
        dict set record start_figures [dict get $old start_figures]
    }
    ::irloop::write_file $file [::irloop::record::format_record $record \
        "generated by [dict get $job line] (widths); irloop::emit $cell stores the figures"]
    puts [format "irloop: %s sized in %d s: %s %.4f of its start after %d candidates, stopped by %s; wrote %s" \
        $cell $seconds [dict get $job metric] [expr {[dict get $best metric] / $reference}] [llength $rows] \
        [dict get $result stop] $file]
}

# the release recipe of CELL from cells/recipes.tcl: the loop, then emit
# with the figures measured on the signoff extract netlist, and the report
proc ::irloop::recipe {cell args} {
    set file [file join $::irloop::home cells recipes.tcl]
    set recipes [data_body [read_file $file]]
    if {[catch {dict size $recipes}]} {
        fail "recipe: $file is not a list of cells and options"
    }
    if {![dict exists $recipes $cell]} {
        fail "recipe: $file holds no recipe for $cell"
    }
    run -cell $cell {*}[dict get $recipes $cell] {*}$args
    emit $cell
    report $cell
}
