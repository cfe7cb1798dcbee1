# drawing in Magic: generated devices, paint, labels and ports

namespace eval ::irloop::draw {
    # sg13_lv generator geometry: contact pitch along the device, diffusion
    # beyond the outer contact centres, contact strip inside the device width
    variable pitch     0.51
    variable end       0.15
    variable inset     0.07
    variable seed      1
    variable scratch   {}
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
    foreach old [cellname list allcells] {
        if {$old eq $cell || $old eq "${cell}_draw"} {
            ::irloop::fail "cell $old is already in memory"
        }
    }
    set scratch ${cell}_draw
    random seed $seed
    load $scratch -silent
    select clear
    return $scratch
}

# places a device with its diffusion centred at (xc, yc) and returns
# where its contacts and gates are
proc ::irloop::draw::mos {kind name xc yc w nf} {
    variable pitch
    variable end
    variable inset
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $::template::device_length \
        nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$xc - ($x2 - $x1) / 2.0}]] [um [expr {$yc - ($y2 - $y1) / 2.0}]]
    select clear

    set contacts {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + $pitch * ($i - $nf / 2.0)}]
        lappend contacts [um $x]
        if {$i < $nf} {
            lappend gates [um [expr {$x + $pitch / 2.0}]]
        }
    }
    set half [expr {($pitch * $nf) / 2.0 + $end}]
    return [dict create \
        contacts $contacts gates $gates \
        left [um [expr {$xc - $half}]] right [um [expr {$xc + $half}]] \
        bottom [um [expr {$yc - $w / 2.0}]] top [um [expr {$yc + $w / 2.0}]] \
        strip [list [um [expr {$yc - $w / 2.0 + $inset}]] [um [expr {$yc + $w / 2.0 - $inset}]]]]
}

# flattens the scratch cell into CELL and gives it ports and the row
# properties; ports is an ordered dict NAME {direction use layer x y}
proc ::irloop::draw::finish {cell sites ports psd {class CORE}} {
    variable scratch
    set width [::template::width $sites]
    set height $::template::row_height

    load $scratch
    select top cell
    flatten -nolabels $cell
    load $cell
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
