# table indices: input slews in ns, loads in pF scaled by the drive in the name

namespace eval ::grid {
    variable slews {0.01 0.04 0.12 0.35 1.0}
    variable loads_x1 {0.0005 0.002 0.008 0.024 0.06}
    variable constraint_slews {0.01 0.12 1.0}

    # clock tables stop at 0.35 ns, because the pulse generator narrows its
    # window on a slow clock edge and the schematic TGPL_X1 at typ no longer
    # loads a 0 past a clock slew of about 0.6 ns
    variable clock_slews {0.01 0.04 0.12 0.2 0.35}
    variable clock_constraint_slews {0.01 0.12 0.35}
}

proc ::grid::drive {cell} {
    if {[regexp {_X([0-9]+)$} $cell -> drive]} {
        return $drive
    }
    return 1
}

proc ::grid::loads {cell} {
    variable loads_x1
    set drive [drive $cell]
    return [lmap load $loads_x1 {format %.6g [expr {$load * $drive}]}]
}

proc ::grid::slews {cell} {
    variable slews
    return $slews
}

proc ::grid::clock_slews {cell} {
    variable clock_slews
    return $clock_slews
}

proc ::grid::constraint_slews {cell} {
    variable constraint_slews
    return $constraint_slews
}

proc ::grid::clock_constraint_slews {cell} {
    variable clock_constraint_slews
    return $clock_constraint_slews
}
