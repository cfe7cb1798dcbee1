set core_sites 40
set core_rows 1
set margin_sites 2
set margin_rows 1
set place_density 0.7

set strap_width 1.64
set strap_pitch 20.0
set strap_offset 5.0

set fixed {}
