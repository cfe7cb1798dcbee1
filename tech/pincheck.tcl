# pin check: every signal pin's Metal1 holds a whole Via1 pad centred on
# at least one crossing of a pin track with an inner Metal2 track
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
    set inobs 0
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
            OBS {
                if {$macro eq "" || $pin ne ""} {
                    return -code error "pincheck: OBS outside a MACRO or inside a PIN"
                }
                set inobs 1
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
            ORIGIN {
                if {$macro ne "" && $pin eq ""} {
                    lassign $statement - x y
                    if {![string is double -strict $x] || ![string is double -strict $y]
                            || abs($x) > 1e-6 || abs($y) > 1e-6} {
                        return -code error "pincheck: ORIGIN of $macro reads '[join $statement]', only 0 0 is read"
                    }
                }
            }
            POLYGON - PATH {
                if {$inport} {
                    return -code error "pincheck: $key of $macro/$pin is not read, only RECT"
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
                } elseif {$inobs && $name eq ""} {
                    set inobs 0
                } elseif {$pin ne "" && $name eq $pin} {
                    set pin {}
                } elseif {$macro ne "" && $name eq $macro && $pin eq "" && !$inobs} {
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

# true when the point lies in one of the rectangles or on its edge
proc ::pincheck::covers {rects x y} {
    set eps 1e-6
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 - $eps && $x <= $x2 + $eps && $y >= $y1 - $eps && $y <= $y2 + $eps} {
            return 1
        }
    }
    return 0
}

# cut positions for a span: its ends and every rectangle edge strictly inside
proc ::pincheck::cuts {low high edges} {
    set eps 1e-6
    set cuts [list $low $high]
    foreach edge $edges {
        if {$edge > $low + $eps && $edge < $high - $eps} {
            lappend cuts $edge
        }
    }
    return [lsort -real -unique $cuts]
}

# pieces of a box that no rectangle holds, as {x1 y1 x2 y2}
proc ::pincheck::uncovered {rects box} {
    set eps 1e-6
    lassign $box bx1 by1 bx2 by2
    set xedges {}
    set yedges {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xedges $x1 $x2
        lappend yedges $y1 $y2
    }
    set xcuts [cuts $bx1 $bx2 $xedges]
    set ycuts [cuts $by1 $by2 $yedges]

    # with a cut at every rectangle edge, each piece lies wholly inside or outside any rectangle
    set missing {}
    foreach px1 [lrange $xcuts 0 end-1] px2 [lrange $xcuts 1 end] {
        foreach py1 [lrange $ycuts 0 end-1] py2 [lrange $ycuts 1 end] {
            if {$px2 - $px1 < $eps || $py2 - $py1 < $eps} {
                continue
            }
            set held 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $px1 + $eps && $x2 >= $px2 - $eps && $y1 <= $py1 + $eps && $y2 >= $py2 - $eps} {
                    set held 1
                    break
                }
            }
            if {!$held} {
                lappend missing [list $px1 $py1 $px2 $py2]
            }
        }
    }
    return $missing
}

# sides of the centre on which Metal1 is missing
proc ::pincheck::short {missing x y} {
    set eps 1e-6
    set sides {}
    foreach piece $missing {
        lassign $piece x1 y1 x2 y2
        set before [llength $sides]
        if {$x2 <= $x + $eps} {lappend sides left}
        if {$x1 >= $x - $eps} {lappend sides right}
        if {$y2 <= $y + $eps} {lappend sides bottom}
        if {$y1 >= $y - $eps} {lappend sides top}
        if {[llength $sides] == $before} {lappend sides centre}
    }
    set ordered {}
    foreach side {left right bottom top centre} {
        if {$side in $sides} {
            lappend ordered $side
        }
    }
    return $ordered
}

proc ::pincheck::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::pincheck::size {width height} {
    return [format "%g x %g" $width $height]
}

proc ::pincheck::tracks {numbers} {
    set numbers [lsort -integer -unique $numbers]
    if {[llength $numbers] == 1} {
        return "track $numbers"
    }
    return "tracks [join $numbers {, }]"
}

# {pass|fail detail} for one signal pin of a cell of this width
proc ::pincheck::judge {rects width} {
    set metal {}
    set layers {}
    foreach rect $rects {
        set layer [lindex $rect 0]
        if {$layer eq "Metal1"} {
            lappend metal [lrange $rect 1 end]
        } elseif {$layer ni $layers} {
            lappend layers $layer
        }
    }
    if {![llength $metal]} {
        if {[llength $layers]} {
            return [list fail "claims no access point, no Metal1 (only [join $layers {, }])"]
        }
        return [list fail "claims no access point, no Metal1"]
    }

    # every crossing of the row the Metal1 reaches, sorted into claimed and not
    set inner [::template::inner_vtracks $width]
    set claimed {}
    set offtrack {}
    set edge {}
    set rows [expr {int(round($::template::row_height / $::template::track_pitch))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set y [::template::htrack $k]
        for {set column 0} {[::template::vtrack $column] <= $width + 1e-6} {incr column} {
            set x [::template::vtrack $column]
            if {![covers $metal $x $y]} {
                continue
            }
            if {$column ni $inner} {
                if {$k in $::template::pin_tracks} {
                    lappend edge [format %.3f $x]
                }
            } elseif {$k in $::template::pin_tracks} {
                lappend claimed [list $k $column $x $y]
            } else {
                lappend offtrack $k
            }
        }
    }
    if {![llength $claimed]} {
        set reasons {}
        if {[llength $offtrack]} {
            lappend reasons "meets inner Metal2 tracks only on [tracks $offtrack]"
        }
        if {[llength $edge]} {
            lappend reasons "meets pin tracks only on the edge Metal2 track at x = [join [lsort -unique $edge] { and }]"
        }
        if {![llength $reasons]} {
            set first [lindex $::template::pin_tracks 0]
            set last [lindex $::template::pin_tracks end]
            lappend reasons "covers no crossing of tracks $first to $last with an inner Metal2 track"
        }
        return [list fail "claims no access point, [join $reasons {, }]"]
    }

    # a crossing is an access point only where a whole Via1 pad fits
    lassign $::template::via1_pad long narrow
    set held {}
    set partial {}
    foreach point $claimed {
        lassign $point k column x y
        set sides {}
        set fits {}
        foreach {across up} [list $long $narrow $narrow $long] {
            set box [list [expr {$x - $across / 2.0}] [expr {$y - $up / 2.0}] \
                [expr {$x + $across / 2.0}] [expr {$y + $up / 2.0}]]
            set missing [uncovered $metal $box]
            if {![llength $missing]} {
                set fits [size $across $up]
                break
            }
            lappend sides "[size $across $up] short [words [short $missing $x $y]]"
        }
        if {$fits ne ""} {
            lappend held "track $k, Metal2 track $column ($fits)"
        } else {
            lappend partial "no Via1 pad at track $k, Metal2 track $column (x = [format %.3f $x]): [join $sides {, }]"
        }
    }
    if {![llength $held]} {
        return [list fail "claims no access point, [join $partial {; }]"]
    }
    set detail "Via1 pad at [lindex $held 0]"
    if {[llength $held] > 1} {
        set detail "Via1 pad at [llength $held] access points, first at [lindex $held 0]"
    }
    if {[llength $partial]} {
        append detail ", and [llength $partial] covered crossing[expr {[llength $partial] > 1 ? {s} : {}}] without a whole pad not counted"
    }
    return [list pass $detail]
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
            lassign [judge [dict get $info rects] $width] status detail
            lappend verdicts [list $macro $pin $status $detail]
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
