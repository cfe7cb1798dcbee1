# the fixed list of range vectors that the generator must draw, the
# sign-off configuration that judges them, and random draws inside the
# range, which are a score and never a gate
# usage: tclsh tech/range_list.tcl records DIR ?JOBS?
#        tclsh tech/range_list.tcl draw DIR SEED COUNT ?JOBS?
#        tclsh tech/range_list.tcl join DIR
#        tclsh tech/range_list.tcl toml

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root irloop]
package require irloop

# every open drive at every load that a recipe or the manual's examples use
set drawn {
    TGPL_X1 {16 64}
    CP3L_X1 {16}
    PGEN_X2 {32}
}

# vectors that a review draw or a loop run found refused or dirty, kept
# as sizes records; each joins the list
set cases [file join $root tests cases range list]

proc stop {message} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}

# NAME SIZES CELL LOAD for every vector, in order; a vector that draws
# the same cell as one already listed is left out
proc vectors {} {
    global drawn cases
    set list {}
    set seen {}
    foreach {cell loads} $drawn {
        foreach load $loads {
            foreach {name sizes} [::irloop::range::vectors $cell $load] {
                if {[list $cell $sizes] in $seen} {
                    continue
                }
                lappend list [list $name $sizes $cell $load]
                lappend seen [list $cell $sizes]
            }
        }
    }
    foreach file [lsort [glob -nocomplain -directory $cases *.sizes.tcl]] {
        set name [file rootname [file rootname [file tail $file]]]
        set record [::irloop::record::read $name $file]
        set cell [lindex [regexp -inline {^[A-Z0-9]+_X[0-9]+} $name] 0]
        if {$cell eq "" || ![dict exists $record start load]} {
            stop "range: case $file names no drive or design load"
        }
        set load [dict get $record start load]
        set sizes [dict get $record devices]
        if {[list $cell $sizes] in $seen} {
            continue
        }
        lappend seen [list $cell $sizes]
        lappend list [list $name $sizes $cell $load]
    }
    return $list
}

# COUNT vectors at random inside the range of each drawn cell: a load of
# the list, each group log-uniform between its bounds, a length uniform
proc draw {seed count} {
    global drawn
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 1} {
        stop "range: SEED and COUNT must be whole numbers, COUNT above zero"
    }
    expr {srand($seed)}
    set list {}
    for {set index 1} {$index <= $count} {incr index} {
        set pick [expr {int(rand() * [dict size $drawn])}]
        set cell [lindex [dict keys $drawn] $pick]
        set loads [dict get $drawn $cell]
        set load [lindex $loads [expr {int(rand() * [llength $loads])}]]
        set values [dict create]
        dict for {group info} [dict get [::irloop::range::declared $cell $load] groups] {
            set least [dict get $info least]
            set most [dict get $info most]
            if {[dict exists $info lengths]} {
                dict set values $group [expr {round(($least + rand() * ($most - $least)) * 100) / 100.0}]
            } else {
                dict set values $group [expr {$least * exp(rand() * log($most / $least))}]
            }
        }
        set name [format "%s_L%d_DRAW%02d" $cell $load $index]
        lappend list [list $name [::irloop::range::sizes $cell $load $values] $cell $load]
    }
    return $list
}

proc records {dir jobs list} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        stop "range: JOBS must be a count above zero, not '$jobs'"
    }
    file mkdir [file join $dir records]

    # the tap that the checks place the cells between goes with the first job
    set scripts [dict create 0 [list "irloop::emit TAP -into [list [file join $dir part0]]"]]
    set index 0
    foreach vector $list {
        lassign $vector name sizes cell load
        set file [file join $dir records $name.sizes.tcl]
        ::irloop::write_file $file [::irloop::range::record $name $cell $load $sizes]
        set job [expr {$index % $jobs}]
        set part [file join $dir part$job]
        set line "if {\[catch {irloop::emit $name -into [list $part] -record [list $file]} message\]} {\n"
        append line "    puts \"irloop: refused $name: \[lindex \[split \$message \\n\] 0\]\"\n}"
        dict lappend scripts $job $line
        incr index
    }
    for {set job 0} {$job < $jobs} {incr job} {
        set lines [expr {[dict exists $scripts $job] ? [dict get $scripts $job] : {}}]
        ::irloop::write_file [file join $dir emit$job.tcl] "[join $lines \n]\n"
    }
    puts "range: [llength $list] vectors in $jobs emit scripts under $dir"
}

# the parts that the emit scripts wrote, as one set of views under DIR
proc join_parts {dir} {
    set library [file join $dir lef irpulse.lef]
    file delete -force [file join $dir cells] [file join $dir gds] [file join $dir lef]
    file mkdir [file join $dir cells] [file join $dir gds] [file join $dir lef]
    set parts [lsort [glob -nocomplain -type d -directory $dir part*]]
    if {![llength $parts]} {
        stop "range: no emitted part under $dir"
    }
    foreach part $parts {
        foreach cell [glob -nocomplain -type d -directory [file join $part cells] *] {
            file rename [file normalize $cell] [file join $dir cells [file tail $cell]]
        }
        foreach gds [glob -nocomplain -directory [file join $part gds] *.gds] {
            file rename $gds [file join $dir gds [file tail $gds]]
        }
        set lef [file join $part lef irpulse.lef]
        if {[file exists $lef]} {
            foreach cell [dict keys [::irloop::lef::macros [::irloop::read_file $lef]]] {
                ::irloop::lef::merge $library $lef $cell
            }
        }
        file delete -force $part
    }
}

# a configuration of the drawn checks for the vectors of LIST under DIR
proc toml {name dir list header} {
    set text "# generated by $header; do not edit\n"
    append text "# judged with: signoff run CONFIG --only drc,abutment,lvs\n"
    append text "include = \"signoff/irpulse.limits.toml\"\nname = \"$name\"\n\n"
    append text "\[library\]\ncells = \[\n"
    foreach vector $list {
        append text "    \"[lindex $vector 0]\",\n"
    }
    append text "    \"TAP\",\n\]\n"
    append text "layout = \"$dir/cells/{cell}/{cell}.mag\"\n"
    append text "schematic = \"$dir/cells/{cell}/{cell}.cdl\"\n"
    append text "lef = \[\"$dir/lef/irpulse.lef\", \"lef/ir12t_site.lef\"\]\n"
    append text "tap = \"TAP\"\n"
    return $text
}

if {[catch {
    switch -- [lindex $argv 0] {
        records {
            if {[llength $argv] < 2} {
                stop "usage: tclsh tech/range_list.tcl records DIR ?JOBS?"
            }
            set jobs [expr {[llength $argv] > 2 ? [lindex $argv 2] : 1}]
            records [lindex $argv 1] $jobs [vectors]
        }
        draw {
            if {[llength $argv] < 4} {
                stop "usage: tclsh tech/range_list.tcl draw DIR SEED COUNT ?JOBS?"
            }
            lassign $argv - dir seed count jobs
            if {$jobs eq ""} {
                set jobs 1
            }
            set list [draw $seed $count]
            records $dir $jobs $list
            ::irloop::write_file [file join $dir draw.toml] \
                [toml draw $dir $list "tclsh tech/range_list.tcl draw $dir $seed $count"]
        }
        join {
            join_parts [lindex $argv 1]
        }
        toml {
            puts -nonewline [toml range build/range [vectors] "tclsh tech/range_list.tcl toml"]
        }
        default {
            stop "usage: tclsh tech/range_list.tcl records DIR ?JOBS? | draw DIR SEED COUNT ?JOBS? | join DIR | toml"
        }
    }
} message]} {
    stop $message
}
