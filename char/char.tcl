# the characteriser: Liberty at each corner and Verilog, from signoff extract's netlists
# usage: tclsh char/char.tcl ?-out DIR? ?-jobs N? ?-corners {typ slow}? CELL ...

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root irloop]
package require irloop
foreach part {spice combinational sequential pulse liberty verilog} {
    source [file join $here $part.tcl]
}

proc stop {message} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}

proc cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

proc main {argv} {
    set out build
    set jobs [cores]
    set corners {typ slow}
    set cells {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -out     { set argv [lassign $argv out] }
            -jobs    { set argv [lassign $argv jobs] }
            -corners { set argv [lassign $argv corners] }
            default {
                if {[string match -* $word]} {
                    return -code error "char: unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        return -code error "char: no cells given"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "char: -jobs $jobs is not a count"
    }
    ::spice::kit
    foreach corner $corners {
        if {[catch {::corners::get $corner} message]} {
            return -code error "char: $message"
        }
    }
    set lef [file join $out lef irpulse.lef]
    set netlists [file join $out extracted]

    # decks for every cell and corner, run together, search sessions first
    set sessions {}
    set work {}
    set plan {}
    foreach cell $cells {
        set space [::irloop::topology::for_cell $cell]
        set model [${space}::model]
        set kind [dict get $model kind]
        set area [::liberty::area $lef $cell]
        foreach corner $corners {
            set data [dict create name $cell area $area kind $kind leakage {} pins {} arcs {}]
            if {$kind eq "physical"} {
                dict set plan $cell.$corner $data
                continue
            }
            if {$kind ni {combinational ff pulse}} {
                return -code error "char: $cell is a $kind cell, which this characteriser does not handle yet"
            }
            set netlist [file normalize [file join $netlists $cell.spice]]
            set ports [::spice::ports $netlist $cell]
            if {$kind eq "ff"} {
                ::seq::check $cell $model $ports [${space}::probes] [::irloop::topology::storage $space]
                lassign [::seq::jobs $cell $corner $netlist $ports \
                    [file normalize [file join $out char $corner $cell]]] searches runs
                lappend sessions {*}$searches
                lappend work {*}$runs
                dict set plan $cell.$corner $data
                continue
            }
            set folder [file normalize [file join $out char $corner $cell]]
            if {$kind eq "pulse"} {
                ::pulse::check $cell $model $ports
                lappend work {*}[::pulse::jobs $cell $corner $netlist $ports $model $folder]
                dict set plan $cell.$corner $data
                continue
            }
            set inputs {}
            set outputs {}
            dict for {port info} [${space}::ports] {
                switch -- [lindex $info 0] {
                    input  { lappend inputs $port }
                    output { lappend outputs $port }
                }
            }
            lappend work [list [file join $folder static] \
                [::comb::static_deck $cell $corner $netlist $ports $inputs $outputs]]
            foreach {output info} [dict get $model outputs] {
                foreach arc [dict get $info arcs] {
                    lassign $arc related sense
                    lappend work [list [file join $folder arc_${related}_$output] \
                        [::comb::arc_deck $cell $corner $netlist $ports [list $related $output $sense] $inputs]]
                }
            }
            dict set data inputs $inputs
            dict set data outputs $outputs
            dict set plan $cell.$corner $data
        }
    }

    set work [concat $sessions $work]
    set started [clock milliseconds]
    set logs [::spice::run_all $work $jobs]
    puts [format "char: %d ngspice runs on %d workers in %.1f s" [llength $work] $jobs \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # tables from the logs
    foreach corner $corners {
        set library {}
        foreach cell $cells {
            set data [dict get $plan $cell.$corner]
            if {[dict get $data kind] eq "physical"} {
                lappend library $data
                continue
            }
            if {[dict get $data kind] eq "ff"} {
                lappend library [::seq::cell_data $cell $corner \
                    [file normalize [file join $out char $corner $cell]] $logs $data]
                continue
            }
            set space [::irloop::topology::for_cell $cell]
            set model [${space}::model]
            set folder [file normalize [file join $out char $corner $cell]]
            if {[dict get $data kind] eq "pulse"} {
                lappend library [::pulse::cell_data $cell $corner $folder $logs $data $model]
                continue
            }
            set inputs [dict get $data inputs]

            set static [::comb::static_data $cell $corner [dict get $logs [file join $folder static]] $inputs]
            dict set data leakage [dict get $static leakage]
            set pins [dict get $static pins]
            set arcs {}
            foreach {output info} [dict get $model outputs] {
                dict set pins $output [dict create direction output function [dict get $info function] \
                    max_capacitance [lindex [::grid::loads $cell] end]]
                foreach arc [dict get $info arcs] {
                    lassign $arc related sense
                    set log [dict get $logs [file join $folder arc_${related}_$output]]
                    set results [::spice::results $log [::comb::arc_keys $cell] "$cell $related to $output at $corner"]
                    lappend arcs [dict create related $related pin $output sense $sense type combinational \
                        tables [::comb::arc_tables $cell $corner $results]]
                }
            }
            dict set data pins $pins
            dict set data arcs $arcs
            lappend library $data
        }
        set name [dict get [::corners::get $corner] name]
        ::liberty::write [file join $out lib irpulse_$name.lib] irpulse_$name $corner $library
        if {$corner eq "typ"} {
            ::verilog::write [file join $out verilog irpulse.v] $library
        }
    }
}

if {[catch {main $argv} message]} {
    stop $message
}
