set core_sites 124
set core_rows 7
set margin_sites 2
set margin_rows 1
set place_density 0.7

set strap_width 1.64
set strap_pitch 20.0
set strap_offset 5.0

# an inverter and a latch at each end of a row, and the pulse generator
# at the start of another, with no neighbour beyond its side edge
set fixed {
    u0_0 0 0
    u5_9 3 end
    l0_0 1 0
    l5_1 4 end
    p2_0 3 0
    p2_1 2 end
    g0 5 0
}
