# OpenROAD flow of one design folder, run by block/build.tcl with
# BLOCK_DESIGN, BLOCK_VIEWS and BLOCK_OUT set

proc stop {message} {
    puts "block: $message"
    exit 1
}

# the cells must fit the rows at the placement density
proc fits {} {
    global core_width core_height place_density
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    set rows [expr {$core_width * $core_height}]
    if {$area > $place_density * $rows} {
        stop [format "die too small: %.1f um2 of cells in %.1f um2 of rows, over the density %.2f" \
            $area $rows $place_density]
    }
}

set design $::env(BLOCK_DESIGN)
set views $::env(BLOCK_VIEWS)
set out $::env(BLOCK_OUT)
set name [file tail $design]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tech template.tcl]
source [file join $design floorplan.tcl]

set tap TAP
set fillers {FILL_X4 FILL_X2 FILL_X1}

# views
read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $views lef ir12t_site.lef]
read_lef [file join $views lef irpulse.lef]
read_liberty [file join $views lib irpulse_typ_1p20V_25C.lib]
foreach master [concat $tap $fillers] {
    if {[[ord::get_db] findMaster $master] eq "NULL"} {
        stop "the cell LEF has no $master"
    }
}

# netlist
read_verilog [file join $design $name.v]
link_design $name
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![llength [get_lib_cells -quiet */$master]]} {
        stop "the Liberty has no $master (instance [$inst getName])"
    }
}

# every cell has its GDS for the stream-out
set masters [concat $tap $fillers]
foreach inst [[ord::get_db_block] getInsts] {
    lappend masters [[$inst getMaster] getName]
}
foreach master [lsort -unique $masters] {
    if {![file isfile [file join $views gds $master.gds]]} {
        stop "no GDS for $master in [file join $views gds]"
    }
}

# floorplan
# the core snaps to whole sites and rows, so its corner and the pins of every
# placed cell lie on the kit's Metal1 and Metal2 tracks
set site_width $::template::site_width
set row_height $::template::row_height
set left [expr {$margin_sites * $site_width}]
set bottom [expr {$margin_rows * $row_height}]
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {$core_rows * $row_height}]
set die_width [expr {$core_width + 2 * $left}]
set die_height [expr {$core_height + 2 * $bottom}]
initialize_floorplan -site $::template::site_name \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $left $bottom [expr {$left + $core_width}] [expr {$bottom + $core_height}]]
fits

# tracks from the kit's LibreLane tracks file
set file [file join $kit libs.tech librelane sg13g2_stdcell tracks.info]
set handle [open $file r]
set tracks [dict create]
foreach line [split [read $handle] \n] {
    if {[llength $line] == 4} {
        lassign $line layer direction offset pitch
        dict set tracks $layer $direction [list $offset $pitch]
    }
}
close $handle
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    if {![dict exists $tracks $layer X] || ![dict exists $tracks $layer Y]} {
        stop "$file has no tracks of $layer"
    }
}
dict for {layer grid} $tracks {
    lassign [dict get $grid X] x_offset x_pitch
    lassign [dict get $grid Y] y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# taps
tapcell -tapcell_master $tap -distance $::template::tap_distance
fits

# cells that the design places itself, by row and site; a site of "end"
# puts the cell flush with the row's right end, whatever its width
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach {inst row site} $fixed {
    if {$site eq "end"} {
        set found [[ord::get_db_block] findInst $inst]
        if {$found eq "NULL"} {
            stop "no instance $inst to place at the end of row $row"
        }
        set width [expr {double([[$found getMaster] getWidth]) / $dbu}]
        set site [expr {$core_sites - int(round($width / $site_width))}]
    }
    set orientation [expr {$row % 2 ? "MX" : "R0"}]
    place_inst -name $inst -orientation $orientation -status FIRM \
        -location [list [expr {$left + $site * $site_width}] [expr {$bottom + $row * $row_height}]]
}

# supply grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core
add_pdn_stripe -grid core -layer Metal1 -width $::template::rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -pitch $strap_pitch \
    -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# placement
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $place_density
detailed_placement
filler_placement $fillers
check_placement

# every site of every row is taken
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set sites 0
set count [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    incr sites [expr {[$master getWidth] / round($site_width * $dbu)}]
    dict incr count [$master getName]
}
set rows_sites [expr {$core_sites * $core_rows}]
if {$sites != $rows_sites} {
    stop "fillers left [expr {$rows_sites - $sites}] of $rows_sites sites empty"
}

# size and cells
puts [format "block: %s is %.2f x %.2f um, %d %s of %d sites" $name $die_width $die_height \
    $core_rows [expr {$core_rows == 1 ? "row" : "rows"}] $core_sites]
set cells {}
foreach master [lsort [dict keys $count]] {
    lappend cells "$master [dict get $count $master]"
}
puts "block: cells [join $cells {, }]"

# routing
global_route
detailed_route -output_drc [file join $out drc.rpt] -droute_end_iter 64

write_db [file join $out $name.odb]
write_def [file join $out $name.def]
