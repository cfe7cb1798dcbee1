# place and route a design folder with OpenROAD and stream out its GDS
# usage: tclsh block/build.tcl ?-views DIR? ?-out DIR? DESIGN

set here [file dirname [file normalize [info script]]]

proc stop {message} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

proc need {file what} {
    if {![file isfile $file]} {
        stop "block: no $what $file"
    }
}

proc count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

# the line that explains a failed OpenROAD run
proc reason {log status} {
    set found ""
    foreach line [split [slurp $log] \n] {
        if {[string match {block: *} $line]} {
            set found $line
        } elseif {$found eq "" && [regexp {\[ERROR [A-Z]+-[0-9]+\].*|^Error: .*} $line error]} {
            set found "block: $error"
        }
    }
    if {$found eq ""} {
        set found "block: openroad stopped ($status); see $log"
    }
    return $found
}

proc main {argv} {
    global here
    set views build
    set out ""
    set design ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -views { set argv [lassign $argv views] }
            -out   { set argv [lassign $argv out] }
            -*     { stop "block: unknown option $word" }
            default {
                if {$design ne ""} {
                    stop "block: one design folder at a time"
                }
                set design $word
            }
        }
    }
    if {$design eq ""} {
        stop "usage: tclsh block/build.tcl ?-views DIR? ?-out DIR? DESIGN"
    }
    set design [file normalize $design]
    set name [file tail $design]
    if {$out eq ""} {
        set out [file join build block $name]
    }

    # inputs
    if {![info exists ::env(PDK_ROOT)]} {
        stop "block: PDK_ROOT is not set"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        stop "block: PYTHON_EXE is not set"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        stop "block: PDK_ROOT $::env(PDK_ROOT) holds no ihp-sg13g2 kit"
    }
    need [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] "technology LEF"
    need [file join $design $name.v] netlist
    need [file join $design floorplan.tcl] floorplan
    need [file join $views lef ir12t_site.lef] "site LEF"
    need [file join $views lef irpulse.lef] "cell LEF"
    need [file join $views lib irpulse_typ_1p20V_25C.lib] Liberty
    if {![file isdirectory [file join $views gds]]} {
        stop "block: no folder of cell GDS [file join $views gds]"
    }
    if {[auto_execok openroad] eq ""} {
        stop "block: openroad is not installed"
    }
    set threads 2
    if {[info exists ::env(BLOCK_THREADS)]} {
        set threads $::env(BLOCK_THREADS)
    }
    if {![string is integer -strict $threads] || $threads < 1} {
        stop "block: BLOCK_THREADS=$threads is not a count"
    }

    set started [clock milliseconds]
    file delete -force $out
    file mkdir $out
    set shown $out
    set out [file normalize $out]
    set log [file join $shown flow.log]

    # place and route
    set ::env(BLOCK_DESIGN) $design
    set ::env(BLOCK_VIEWS) [file normalize $views]
    set ::env(BLOCK_OUT) $out
    set status [catch {
        exec openroad -no_init -no_splash -exit -threads $threads [file join $here flow.tcl] \
            > $log 2>@1
    }]
    if {$status} {
        stop [reason $log $::errorCode]
    }
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[string match {block: *} $line]} {
            puts $line
        }
    }

    # the router's verdict
    # DRT-0349 comes from the kit's technology LEF and is left out, while any
    # other warning of the router stops the flow, pin access above all
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $text]
    if {![llength $counts]} {
        stop "block: no violation count in $log"
    }
    set violations [lindex $counts end]
    set warnings {}
    foreach line [split $text \n] {
        if {[regexp {^\[WARNING DRT-\d+\]} $line] && ![string match {\[WARNING DRT-0349\]*} $line]} {
            if {$line ni $warnings} {
                lappend warnings $line
            }
        }
    }
    foreach {kind pattern} {pin {#stdCellPinNoAp\s*=\s*(\d+)} macro {#macroNoAp\s*=\s*(\d+)}} {
        if {![regexp $pattern $text -> missing]} {
            stop "block: no pin access summary in $log"
        }
        if {$missing} {
            lappend warnings "[count $missing $kind] without an access point"
        }
    }
    puts "block: detailed route [count $violations violation], [count [llength $warnings] warning] besides DRT-0349"
    foreach line $warnings {
        puts "block: $line"
    }
    if {$violations} {
        stop "block: the detailed router left [count $violations violation]; see [file join $shown drc.rpt]"
    }
    if {[llength $warnings]} {
        stop "block: router warning: [lindex $warnings 0]"
    }

    # GDS
    set lefs {}
    foreach file [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
            [file join $views lef ir12t_site.lef] [file join $views lef irpulse.lef]] {
        lappend lefs --lef $file
    }
    set gds [file join $shown $name.gds]
    if {[catch {
        exec $::env(PYTHON_EXE) [file join $here gds.py] --def [file join $out $name.def] {*}$lefs \
            --cells [file join $views gds] --out $gds > [file join $out gds.log] 2>@1
    }]} {
        set lines [split [string trim [slurp [file join $out gds.log]]] \n]
        stop "block: GDS not written: [lindex $lines end]"
    }
    puts "block: wrote $gds"
    puts [format "block: %s in %.0f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

main $argv
