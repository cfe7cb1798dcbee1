# sizes records: a Tcl dict, read as data and never sourced

namespace eval ::irloop::record {}

proc ::irloop::record::path {cell {root ""}} {
    if {$root eq ""} {
        set root $::irloop::home
    }
    return [file join $root cells $cell $cell.sizes.tcl]
}

proc ::irloop::record::read {cell {file ""}} {
    if {$file eq ""} {
        set file [path $cell]
    }
    if {![file readable $file]} {
        ::irloop::fail "no sizes record for $cell ($file)"
    }
    set body [::irloop::data_body [::irloop::read_file $file]]
    if {[catch {dict size $body}]} {
        ::irloop::fail "sizes record of $cell is not a dict ($file)"
    }
    foreach key {cell topology devices} {
        if {![dict exists $body $key]} {
            ::irloop::fail "sizes record of $cell has no '$key' ($file)"
        }
    }
    if {[dict get $body cell] ne $cell} {
        ::irloop::fail "sizes record in $file is for [dict get $body cell], not $cell"
    }
    set devices [dict get $body devices]
    if {[catch {dict size $devices}]} {
        ::irloop::fail "devices of $cell are not a dict ($file)"
    }
    dict for {device size} $devices {
        check_device $cell $device $size
    }
    return $body
}

# a device is {w W nf N ?l L?}: w per finger and l in um
proc ::irloop::record::check_device {cell device size} {
    if {[catch {dict size $size}] || ![dict exists $size w] || ![dict exists $size nf]} {
        ::irloop::fail "device $device of $cell needs w and nf"
    }
    foreach key [dict keys $size] {
        if {$key ni {w nf l}} {
            ::irloop::fail "device $device of $cell has an unknown key '$key'"
        }
    }
    if {[dict exists $size l]} {
        set l [dict get $size l]
        if {![string is double -strict $l]} {
            ::irloop::fail "device $device of $cell has length '$l', not a number"
        }
        if {$l < $::template::device_length - 1e-9} {
            ::irloop::fail "device $device of $cell is $l um long, under the kit's $::template::device_length um"
        }
        if {abs($l * 100 - round($l * 100)) > 1e-6} {
            ::irloop::fail "device $device of $cell is $l um long, off the 0.01 um grid"
        }
    }
    set w [dict get $size w]
    set nf [dict get $size nf]
    if {![string is double -strict $w]} {
        ::irloop::fail "device $device of $cell has width '$w', not a number"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        ::irloop::fail "device $device of $cell has $nf fingers"
    }
    set wmin $::template::device_wmin
    if {$w < $wmin - 1e-9} {
        ::irloop::fail "device $device of $cell is $w um wide, under the kit's $wmin um"
    }
    # the kit's generator grows the channel by w/2 each way on Magic's 5 nm
    # grid, so a width off the 10 nm grid is drawn 5 nm wider than recorded
    if {abs($w * 100 - round($w * 100)) > 1e-6} {
        ::irloop::fail "device $device of $cell is $w um wide, off the 0.01 um grid"
    }
}

# the text of a record, devices and figures one to a line; HEADER is the
# generated-by line
proc ::irloop::record::format_record {record header} {
    set text "# $header\n"
    foreach key {cell topology start run} {
        if {[dict exists $record $key]} {
            append text "$key [list [dict get $record $key]]\n"
        }
    }
    append text "devices {\n"
    dict for {name size} [dict get $record devices] {
        append text "    $name [list $size]\n"
    }
    append text "}\n"
    if {[dict exists $record measured]} {
        append text "measured {\n"
        dict for {key value} [dict get $record measured] {
            append text "    $key [list $value]\n"
        }
        append text "}\n"
    }
    foreach key {figures start_figures} {
        if {![dict exists $record $key]} {
            continue
        }
        append text "$key {\n"
        dict for {corner figures} [dict get $record $key] {
            append text "    $corner {\n"
            dict for {name value} $figures {
                append text "        $name [list $value]\n"
            }
            append text "    }\n"
        }
        append text "}\n"
    }
    return $text
}
