# pin check: every signal pin's Metal1 covers a crossing of a pin track
# (k = 2 to 10) with a Metal2 track
# usage: tclsh tech/pincheck.tcl LEF ...

source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval ::pincheck {}

# LEF statements as lists of words, ';' kept as its own word
proc ::pincheck::statements {text} {
    set statements {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        foreach word [regexp -all -inline {\S+} [string map {";" " ; "} $line]] {
            if {$word eq ";"} {
                lappend statements [concat $current ";"]
                set current {}
            } else {
                lappend current $word
            }
        }
        # block openers and END lines carry no semicolon
        if {[llength $current] && [lindex $current 0] in {MACRO PIN PORT END OBS SITE UNITS PROPERTYDEFINITIONS}
                && ([lindex $current 0] ne "SITE" || [llength $current] == 2)} {
            lappend statements $current
            set current {}
        }
    }
    if {[llength $current]} {
        return -code error "pincheck: statement without ';' at end: [join $current]"
    }
    return $statements
}

# {cell {size {W H} pins {pin {use USE rects {{layer x1 y1 x2 y2} ...}}}}}
proc ::pincheck::parse {text} {
    set macros [dict create]
    set macro {}
    set pin {}
    set inport 0
    set layer {}
    foreach statement [statements $text] {
        set key [lindex $statement 0]
        switch -- $key {
            MACRO {
                if {$macro ne ""} {
                    return -code error "pincheck: MACRO [lindex $statement 1] inside $macro"
                }
                set macro [lindex $statement 1]
                dict set macros $macro {size {} pins {}}
            }
            PIN {
                if {$macro eq ""} {
                    return -code error "pincheck: PIN [lindex $statement 1] outside a MACRO"
                }
                if {$pin ne ""} {
                    return -code error "pincheck: PIN [lindex $statement 1] inside PIN $pin of $macro"
                }
                set pin [lindex $statement 1]
                dict set macros $macro pins $pin {use SIGNAL rects {}}
            }
            PORT {
                if {$pin eq ""} {
                    return -code error "pincheck: PORT outside a PIN in $macro"
                }
                set inport 1
                set layer {}
            }
            USE {
                if {$pin ne "" && !$inport} {
                    dict set macros $macro pins $pin use [lindex $statement 1]
                }
            }
            SIZE {
                if {$macro ne "" && $pin eq ""} {
                    lassign $statement - width by height
                    if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
                        return -code error "pincheck: SIZE of $macro reads '[join $statement]'"
                    }
                    dict set macros $macro size [list $width $height]
                }
            }
            LAYER {
                if {$inport} {
                    set layer [lindex $statement 1]
                }
            }
            RECT {
                if {$inport} {
                    set numbers [lrange $statement 1 end-1]
                    if {[llength $numbers] != 4} {
                        return -code error "pincheck: RECT of $macro/$pin has [llength $numbers] numbers"
                    }
                    foreach number $numbers {
                        if {![string is double -strict $number]} {
                            return -code error "pincheck: RECT of $macro/$pin holds '$number'"
                        }
                    }
                    if {$layer eq ""} {
                        return -code error "pincheck: RECT of $macro/$pin before any LAYER"
                    }
                    set rects [dict get $macros $macro pins $pin rects]
                    lappend rects [concat [list $layer] $numbers]
                    dict set macros $macro pins $pin rects $rects
                }
            }
            END {
                set name [lindex $statement 1]
                if {$inport && $name eq ""} {
                    set inport 0
                } elseif {$pin ne "" && $name eq $pin} {
                    set pin {}
                } elseif {$macro ne "" && $name eq $macro && $pin eq ""} {
                    set macro {}
                } elseif {$name eq "LIBRARY" && $macro eq ""} {
                    return $macros
                } elseif {$macro eq "" && $name ne "" && $pin eq ""} {
                    # END of a SITE or UNITS block
                } else {
                    return -code error "pincheck: unexpected END $name in [expr {$macro eq {} ? {the library} : $macro}]"
                }
            }
        }
    }
    return -code error "pincheck: no END LIBRARY"
}

# the first crossing a signal pin covers, or "" when it covers none
proc ::pincheck::crossing {rects width} {
    set eps 1e-6
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ne "Metal1"} {
            continue
        }
        foreach k $::template::pin_tracks {
            set y [::template::htrack $k]
            if {$y < $y1 - $eps || $y > $y2 + $eps} {
                continue
            }
            for {set column 0} {[::template::vtrack $column] < $width} {incr column} {
                set x [::template::vtrack $column]
                if {$x >= $x1 - $eps && $x <= $x2 + $eps} {
                    return [list $k $column]
                }
            }
        }
    }
    return {}
}

# a list of {cell pin verdict detail}; errors on a file it cannot read
proc ::pincheck::check {file} {
    if {![file readable $file]} {
        return -code error "pincheck: cannot read $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set macros [parse $text]
    if {![dict size $macros]} {
        return -code error "pincheck: $file holds no MACRO"
    }
    set verdicts {}
    dict for {macro data} $macros {
        if {![llength [dict get $data size]]} {
            return -code error "pincheck: MACRO $macro has no SIZE"
        }
        set width [lindex [dict get $data size] 0]
        dict for {pin info} [dict get $data pins] {
            if {[dict get $info use] in {POWER GROUND}} {
                continue
            }
            set hit [crossing [dict get $info rects] $width]
            if {[llength $hit]} {
                lassign $hit k column
                lappend verdicts [list $macro $pin pass "track $k, Metal2 track $column"]
            } else {
                lappend verdicts [list $macro $pin fail "covers no crossing of tracks 2 to 10 with a Metal2 track"]
            }
        }
    }
    return $verdicts
}

proc ::pincheck::main {files} {
    if {![llength $files]} {
        puts stderr "usage: tclsh tech/pincheck.tcl LEF ..."
        return 1
    }
    set failed 0
    foreach file $files {
        if {[catch {check $file} verdicts]} {
            puts stderr $verdicts
            return 1
        }
        foreach verdict $verdicts {
            lassign $verdict macro pin status detail
            puts "$status $macro/$pin: $detail"
            if {$status ne "pass"} {
                incr failed
            }
        }
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::pincheck::main $argv]
}
