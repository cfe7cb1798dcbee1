# 12-track row template for the irpulse cells, in um

namespace eval ::template {
    variable row_height  5.04
    variable tracks      12
    variable track_pitch 0.42
    variable site_name   ir12t
    variable site_width  0.48
    variable site_symmetry Y
    variable site_class  core

    # rails: Metal1, centred on the cell edge
    variable rail_width  0.48
    variable rail_layer  metal1

    # NWell and pSD above this line, nSD-side devices below
    variable well_edge   2.52

    # the pSD band stops at the VDD rail, so the bands of two rows flipped
    # about that rail stay 0.48 apart; a TAP's pSD stops under its n-tap,
    # and bands that met at the rail left corner-to-corner pSD between a
    # TAP and an offset cell of the other row (pSD.a, pSD.b)
    variable psd_top     4.80

    # Metal1 horizontal tracks at y = pitch * k; pins only on these
    variable pin_tracks  {2 3 4 5 6 7 8 9 10}

    # Metal2 vertical tracks at x = pitch * k + offset, as in the kit's
    # technology LEF; the tracks on a cell's side edges carry no pin
    variable vtrack_pitch  0.48
    variable vtrack_offset 0.0

    # a pin holds a whole Via1 pad, either way round, centred on a crossing
    variable via1_pad {0.29 0.21}

    # Metal2 spacing (M2.b), which a pin's landing keeps from other nets
    variable metal2_space 0.21

    # P+ Activ from a side edge: the NWell stops at the edge (NW.c)
    variable side_clearance 0.31

    # tap cells, placed by tapcell; -distance is half the in-row pitch
    variable tap_pitch   25.0
    variable tap_distance 12.5

    # devices: sg13_lv at the kit's least length and width
    variable device_length 0.13
    variable device_wmin   0.15
}

proc ::template::htrack {k} {
    variable track_pitch
    return [expr {round($k * $track_pitch * 1000) / 1000.0}]
}

proc ::template::vtrack {k} {
    variable vtrack_pitch
    variable vtrack_offset
    return [expr {round(($k * $vtrack_pitch + $vtrack_offset) * 1000) / 1000.0}]
}

proc ::template::width {sites} {
    variable site_width
    return [expr {round($sites * $site_width * 1000) / 1000.0}]
}

# Metal2 tracks strictly inside a cell of this width in um
proc ::template::inner_vtracks {width} {
    set columns {}
    for {set k 0} {[vtrack $k] < $width + 1e-6} {incr k} {
        set x [vtrack $k]
        if {$x > 1e-6 && $x < $width - 1e-6} {
            lappend columns $k
        }
    }
    return $columns
}

# the row's pSD band for a cell of this width in um
proc ::template::psd_band {width} {
    variable well_edge
    variable psd_top
    return [list 0 $well_edge $width $psd_top]
}
