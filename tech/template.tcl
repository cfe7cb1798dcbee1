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

    # Metal1 horizontal tracks at y = pitch * k; pins only on these
    variable pin_tracks  {2 3 4 5 6 7 8 9 10}

    # Metal2 vertical tracks at x = pitch * k + offset
    variable vtrack_pitch  0.48
    variable vtrack_offset 0.24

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
