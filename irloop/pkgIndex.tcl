package ifneeded irloop 0.1 [list source [file join $dir irloop.tcl]]
