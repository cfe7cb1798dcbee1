# corner table shared by irloop and char; must agree with signoff/irpulse.limits.toml

namespace eval ::corners {
    variable table {
        typ  {name typ_1p20V_25C   process tt vdd 1.20 temp 25  lib mos_tt}
        slow {name slow_1p08V_125C process ss vdd 1.08 temp 125 lib mos_ss}
    }
}

# accepts the short name (typ) or the full one (typ_1p20V_25C)
proc ::corners::get {corner} {
    variable table
    if {[dict exists $table $corner]} {
        return [dict get $table $corner]
    }
    dict for {short row} $table {
        if {[dict get $row name] eq $corner} {
            return $row
        }
    }
    return -code error "unknown corner '$corner' (known: [join [names] {, }])"
}

# the short name of a corner given by either name
proc ::corners::short {corner} {
    variable table
    dict for {short row} $table {
        if {$corner eq $short || $corner eq [dict get $row name]} {
            return $short
        }
    }
    return -code error "unknown corner '$corner' (known: [join [names] {, }])"
}

# how much longer the slow process takes to settle, for time windows
proc ::corners::slowness {corner} {
    return [expr {[dict get [get $corner] process] eq "ss" ? 1.6 : 1.0}]
}

proc ::corners::names {} {
    variable table
    set names {}
    dict for {short row} $table {
        lappend names $short [dict get $row name]
    }
    return $names
}

proc ::corners::full {} {
    variable table
    set names {}
    dict for {short row} $table {
        lappend names [dict get $row name]
    }
    return $names
}
