# drawing in Magic: generated devices, paint, labels and ports

namespace eval ::irloop::draw {
    variable seed      1
    variable scratch   {}
    variable devices   {}
    namespace export rect
}

proc ::irloop::draw::um {value} {
    return [format %.3f $value]
}

proc ::irloop::draw::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a fresh scratch cell; generated cells take names from Magic's random
# numbers, so the seed is fixed before the first device
proc ::irloop::draw::begin {cell} {
    variable scratch
    variable seed
    variable devices
    foreach old [cellname list allcells] {
        if {$old eq $cell || $old eq "${cell}_draw"} {
            ::irloop::fail "cell $old is already in memory"
        }
    }
    set scratch ${cell}_draw
    set devices [file join [pwd] .devices]
    random seed $seed
    load $scratch -silent
    select clear
    return $scratch
}

# the paint of a generated cell in its own coordinates, in um, as a dict
# of layer and rectangles; Magic has no command that lists paint, so the
# cell is saved into a private folder and its file read back
proc ::irloop::draw::paint_of {celldef} {
    variable scratch
    variable devices
    file mkdir $devices
    set here [pwd]
    load $celldef -silent
    cd $devices
    set failed [catch {save} message]
    cd $here
    load $scratch -silent
    set file [file join $devices $celldef.mag]
    if {$failed || ![file readable $file]} {
        ::irloop::fail "cannot read back the generated device $celldef: $message"
    }
    set text [::irloop::read_file $file]
    file delete $file

    # file units are lambda times the magscale ratio; checkpaint is
    # Magic's DRC halo, not paint
    lassign [tech lambda] lambda_num lambda_den
    set unit [expr {[cif scale out] * $lambda_den / $lambda_num}]
    set paint [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> num den]} {
            set unit [expr {$unit * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer ne "checkpaint" && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit * 1000) / 1000.0}}]
        }
    }
    return $paint
}

proc ::irloop::draw::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# places a generated device with its diffusion centred near (xc, yc) and
# returns where its contacts, gates and diffusion lie; every position is
# read from the device, because under 0.30 um the generator draws a
# dogbone with its contacts 0.57 um apart instead of 0.51
proc ::irloop::draw::mos {kind name xc yc w nf {l ""}} {
    if {$l eq ""} {
        set l $::template::device_length
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l \
        nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    # the generator names a device's cell by a 30-bit hash of its
    # parameters and draws a second device whose hash collides into the
    # first cell (a 0.55 um pmos of two fingers landed on a 0.15 um one),
    # so every device's cell takes a name of its own at once
    variable scratch
    set own ${scratch}_$name
    cellname rename [instance list celldef $name] $own
    set paint [paint_of $own]

    set diff [string index $kind 0]diff
    foreach layer [list $kind $diff ${diff}c] {
        if {![dict exists $paint $layer]} {
            ::irloop::fail "generated $kind $name has no $layer"
        }
    }
    set channels [lsort -real -index 0 [dict get $paint $kind]]
    set contacts [lsort -real -index 0 [dict get $paint ${diff}c]]
    if {[llength $channels] != $nf || [llength $contacts] != $nf + 1} {
        ::irloop::fail "generated $kind $name has [llength $channels] gates and\
            [llength $contacts] contact columns for $nf fingers"
    }
    foreach channel $channels {
        lassign $channel x1 y1 x2 y2
        if {abs(($y2 - $y1) - $w) > 1e-6 || abs(($x2 - $x1) - $l) > 1e-6} {
            ::irloop::fail "the generator drew $kind $name [um [expr {$y2 - $y1}]] um wide\
                and [um [expr {$x2 - $x1}]] um long for w $w"
        }
    }

    # move the diffusion centre onto (xc, yc), on the 5 nm grid
    set all {}
    dict for {layer rects} $paint {
        lappend all {*}$rects
    }
    lassign [bounds $all] px1 py1 px2 py2
    lassign [bounds [concat [dict get $paint $diff] [dict get $paint ${diff}c] $channels]] dx1 dy1 dx2 dy2
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {abs(($bx2 - $bx1) - ($px2 - $px1)) > 1e-6 || abs(($by2 - $by1) - ($py2 - $py1)) > 1e-6} {
        ::irloop::fail "generated $kind $name reads back [um [expr {$px2 - $px1}]] by\
            [um [expr {$py2 - $py1}]] um but is placed as [um [expr {$bx2 - $bx1}]] by [um [expr {$by2 - $by1}]]"
    }
    set x0 [expr {round(($xc - ($dx1 + $dx2) / 2.0 + $px1) * 200) / 200.0}]
    set y0 [expr {round(($yc - ($dy1 + $dy2) / 2.0 + $py1) * 200) / 200.0}]
    move to [um $x0] [um $y0]
    lassign [box values] bx1 by1
    select clear
    set dx [expr {$bx1 - $px1}]
    set dy [expr {$by1 - $py1}]

    set geometry [dict create name $name kind $kind]
    dict set geometry metal1 [lmap rect [expr {[dict exists $paint metal1] ? [dict get $paint metal1] : {}}] {
        list [um [expr {[lindex $rect 0] + $dx}]] [um [expr {[lindex $rect 1] + $dy}]] \
            [um [expr {[lindex $rect 2] + $dx}]] [um [expr {[lindex $rect 3] + $dy}]]
    }]
    dict set geometry outline [list [um [expr {$px1 + $dx}]] [um [expr {$py1 + $dy}]] \
        [um [expr {$px2 + $dx}]] [um [expr {$py2 + $dy}]]]
    dict set geometry contacts [lmap rect $contacts {um [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0 + $dx}]}]
    dict set geometry gates [lmap rect $channels {um [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0 + $dx}]}]
    lassign [bounds $contacts] - sy1 - sy2
    lassign [bounds $channels] - gy1 - gy2
    lassign [bounds [dict get $paint poly]] - poly_low - poly_high
    dict set geometry strip [list [um [expr {$sy1 + $dy}]] [um [expr {$sy2 + $dy}]]]
    dict set geometry left [um [expr {$dx1 + $dx}]]
    dict set geometry right [um [expr {$dx2 + $dx}]]
    dict set geometry diffusion [list [um [expr {$dy1 + $dy}]] [um [expr {$dy2 + $dy}]]]
    dict set geometry bottom [um [expr {$gy1 + $dy}]]
    dict set geometry top [um [expr {$gy2 + $dy}]]
    dict set geometry poly [list [um [expr {$poly_low + $dy}]] [um [expr {$poly_high + $dy}]]]
    return $geometry
}

# moves a placed device and its geometry by (dx, dy)
proc ::irloop::draw::shift {geometry dx dy} {
    select cell [dict get $geometry name]
    lassign [box values] x1 y1
    move to [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]]
    select clear
    return [moved $geometry $dx $dy]
}

# the geometry of a device moved by (dx, dy), with the device left where it is
proc ::irloop::draw::moved {geometry dx dy} {
    foreach key {contacts gates left right} {
        dict set geometry $key [lmap x [dict get $geometry $key] {um [expr {$x + $dx}]}]
    }
    foreach key {strip diffusion bottom top poly} {
        dict set geometry $key [lmap y [dict get $geometry $key] {um [expr {$y + $dy}]}]
    }
    foreach key {metal1} {
        dict set geometry $key [lmap rect [dict get $geometry $key] {
            lassign $rect x1 y1 x2 y2
            list [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]] [um [expr {$x2 + $dx}]] [um [expr {$y2 + $dy}]]
        }]
    }
    lassign [dict get $geometry outline] x1 y1 x2 y2
    dict set geometry outline [list [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]] [um [expr {$x2 + $dx}]] [um [expr {$y2 + $dy}]]]
    return $geometry
}

# flattens the scratch cell into CELL and gives it ports and the row
# properties; ports is an ordered dict NAME {direction use layer x y}
proc ::irloop::draw::finish {cell sites ports psd {class CORE} {labels {}}} {
    variable scratch
    variable devices
    set width [::template::width $sites]
    set height $::template::row_height

    file delete -force $devices
    load $scratch
    select top cell
    flatten -nolabels $cell
    load $cell
    # the scratch cell goes first, so no device is deleted while in use
    cellname delete $scratch
    foreach other [cellname list allcells] {
        if {$other ne $cell && $other ne "(UNNAMED)"} {
            cellname delete $other
        }
    }

    set index 0
    dict for {name info} $ports {
        lassign $info direction use layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make [incr index]
        port class $direction
        port use $use
    }

    # inner nets that benches probe: labels without ports
    dict for {name info} $labels {
        lassign $info layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
    }

    property FIXED_BBOX "0 0 [um $width] [um $height]"
    # the generated pmos brings its own NWell, a little wider than the cell
    box values -1 -1 0 [um [expr {$height + 1}]]
    erase nwell
    box values [um $width] -1 [um [expr {$width + 1}]] [um [expr {$height + 1}]]
    erase nwell

    if {[llength $psd] == 4} {
        # Magic derives pSD from the devices; the row's own pSD goes in as a
        # mask hint, so abutted cells share one pSD edge
        property MASKHINTS_PSD {*}[lmap value $psd {um $value}]
    }
    property LEFclass $class
    property LEFsite $::template::site_name
    property LEFsymmetry "X Y"
    select clear
    box values 0 0 [um $width] [um $height]
    return $width
}

# rails on Metal1, centred on the bottom and top edges
proc ::irloop::draw::rails {sites} {
    set width [::template::width $sites]
    set half [expr {$::template::rail_width / 2.0}]
    set top $::template::row_height
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]
}

# NWell from the well edge to the top rail's outer edge, full width
proc ::irloop::draw::nwell {sites} {
    set width [::template::width $sites]
    set top [expr {$::template::row_height + $::template::rail_width / 2.0}]
    rect nwell 0 $::template::well_edge $width $top
}
