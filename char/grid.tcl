# table indices: input slews in ns, loads in pF scaled by the drive in the name

namespace eval ::grid {
    variable slews {0.01 0.04 0.12 0.35 1.0}
    variable loads_x1 {0.0005 0.002 0.008 0.024 0.06}
    variable constraint_slews {0.01 0.12 1.0}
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
