# transmission-gate pulsed latch with its own pulse generator, after the
# paper's Fig. 2, capturing at the rising CK

namespace eval ::irloop::topology::tgpl {
    # name kind drain gate source bulk
    variable table {
        M1  pmos DN  D   VDD VDD
        M2  nmos DN  D   VSS VSS
        M3  nmos DN  CP  X   VSS
        M4  pmos DN  CPN X   VDD
        M5  pmos Q   X   VDD VDD
        M6  nmos Q   X   VSS VSS
        M7  pmos K1  XB  VDD VDD
        M8  pmos X   CP  K1  VDD
        M9  nmos X   CPN K2  VSS
        M10 nmos K2  XB  VSS VSS
        M11 pmos XB  X   VDD VDD
        M12 nmos XB  X   VSS VSS
        M13 pmos C1  CK  VDD VDD
        M14 nmos C1  CK  VSS VSS
        M15 pmos C2  C1  VDD VDD
        M16 nmos C2  C1  VSS VSS
        M17 pmos CKD C2  VDD VDD
        M18 nmos CKD C2  VSS VSS
        M19 pmos CPN CK  VDD VDD
        M20 pmos CPN CKD VDD VDD
        M21 nmos CPN CK  N1  VSS
        M22 nmos N1  CKD VSS VSS
        M23 pmos CP  CPN VDD VDD
        M24 nmos CP  CPN VSS VSS
    }

    # the delay inverters set the transparency window: with 0.24 um
    # channels the extracted start opens for about 285 ps at typ_1p20V_25C
    # and 480 ps at slow_1p08V_125C; at 0.20 um it misses data 105 ps after
    # the edge at typ, and minimum channels leave X short of the keeper's trip
    variable window_length 0.24

    # widest finger of each row: a wider nmos finger closes channel track 3
    # and a wider pmos one track 8, which the input stage at its greatest
    # needs; every device of the X1 start still fits one finger
    variable finger_max {nmos 0.50 pmos 0.93}
}

proc ::irloop::topology::tgpl::ports {} {
    return {D {input signal} CK {input clock} Q {output signal} VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::tgpl::names {} {
    return [::irloop::topology::table_names [namespace current]]
}

proc ::irloop::topology::tgpl::devices {sizes} {
    return [::irloop::topology::table_devices [namespace current] $sizes]
}

proc ::irloop::topology::tgpl::model {} {
    return {kind ff clocked_on CK next_state D outputs {Q {function IQ}}}
}

# nets that benches probe, labelled in the top cell
proc ::irloop::topology::tgpl::probes {} {
    return {X CP CPN}
}

# the inverse of Q, which a bench sets to start from a stored value
proc ::irloop::topology::tgpl::storage {} {
    return X
}

# the net that is high while the latch is transparent
proc ::irloop::topology::tgpl::pulse {} {
    return CP
}

proc ::irloop::topology::tgpl::check {cell sizes} {
    ::irloop::topology::table_check [namespace current] $cell $sizes
}

# drawing range for an Xn latch (n = 1 or 4) at LOAD minimum inverters,
# in units of the least width: the input stage n to 4n, the output stage
# half to three times W2 of the start, the pulse generator's gate and its
# delay inverters half to three times their start but never under one
# unit, and the delay inverters' length on its own; the keeper stays.
# Along the logical-effort family the output stage follows W1 as the
# square root, from (A.3).
proc ::irloop::topology::tgpl::range {drive load} {
    if {$drive ni {1 4}} {
        return {}
    }
    if {![string is double -strict $load] || $load <= 0} {
        ::irloop::fail "TGPL_X$drive needs a design load for its drawing range, not '$load'"
    }
    set start [start [expr {$load * $::irloop::effort::inverter_units}] $drive]
    set units [dict get $start units]
    set w2 [dict get $units M6]
    set gate [dict get $units M24]
    set delay [dict get $units M14]
    set groups [dict create \
        input  [dict create devices {M2 1 M1 2 M3 1 M4 1} least $drive most [expr {4 * $drive}]] \
        output [dict create devices {M6 1 M5 2} least [expr {$w2 / 2}] most [expr {3 * $w2}]] \
        gate   [dict create devices {M24 1 M23 1 M19 1 M20 1 M21 1 M22 1} \
            least [expr {max(1, $gate / 2)}] most [expr {3 * $gate}]] \
        delay  [dict create devices {M14 1 M13 2 M16 1 M15 2 M18 1 M17 2} \
            least [expr {max(1, $delay / 2)}] most [expr {3 * $delay}]] \
        window [dict create lengths {M13 M14 M15 M16 M17 M18} least 0.13 most 0.30]]
    return [dict create groups $groups fixed {M7 M8 M9 M10 M11 M12} \
        family {input input follow {output 0.5}} \
        units $units lengths [dict get $start lengths] \
        start [dict create input $drive output $w2 gate $gate delay $delay window [dict get $start lengths M13]]]
}

# logical-effort start from the paper's appendix, (A.1) to (A.3); widths in
# units of the kit's least width, pmos twice the nmos, the load WL as an
# equivalent width
proc ::irloop::topology::tgpl::start {wl w1} {
    variable window_length
    set w2 [expr {sqrt($wl * $w1 / 5.0)}]

    # units per device; the keeper is minimum, the transmission gate as W1
    set units [dict create \
        M1 [expr {2 * $w1}] M2 $w1 M3 $w1 M4 $w1 \
        M5 [expr {2 * $w2}] M6 $w2 \
        M7 1 M8 1 M9 1 M10 1 M11 1 M12 1 \
        M13 2 M14 1 M15 2 M16 1 M17 2 M18 1 \
        M19 [expr {2 * $w1}] M20 [expr {2 * $w1}] M21 [expr {2 * $w1}] M22 [expr {2 * $w1}] \
        M23 [expr {2 * $w1}] M24 [expr {2 * $w1}]]
    set lengths [dict create M13 $window_length M14 $window_length M15 $window_length \
        M16 $window_length M17 $window_length M18 $window_length]
    return [dict create stages [efforts $wl $units] units $units lengths $lengths]
}

# g, h and p of each stage of the critical path for widths in UNITS
# (device and units of the least width), from (A.1) and (A.2)
proc ::irloop::topology::tgpl::efforts {wl units} {
    set w1 [dict get $units M2]
    set w2 [dict get $units M6]
    return [list \
        [dict create stage "input inverter and transmission gate" devices {M1 M2 M3 M4} \
            g [expr {5.0 / 3}] h [expr {(3 * $w2 + 4) / (3.0 * $w1)}] p [expr {25.0 / 9}] width $w1] \
        [dict create stage "output inverter" devices {M5 M6} \
            g 1.0 h [expr {$wl / (3.0 * $w2)}] p 1.0 width $w2]]
}

# device chains of each row, left to right; each link is a device and the
# net of its first contact, and devices that meet on a shared net with
# equal sizes share one diffusion
proc ::irloop::topology::tgpl::rows {} {
    return {
        {
            {{M6 Q}}
            {{M2 VSS} {M3 DN} {M9 X} {M10 K2} {M12 VSS}}
            {{M21 CPN} {M22 N1} {M24 VSS}}
            {{M18 CKD} {M16 VSS}}
            {{M14 C1}}
        }
        {
            {{M5 Q}}
            {{M11 XB} {M7 VDD} {M8 K1} {M4 X}}
            {{M1 DN} {M19 VDD} {M20 CPN} {M23 VDD}}
            {{M17 CKD} {M15 VDD}}
            {{M13 C1}}
        }
    }
}

# gates that share a net stand one over the other: the clock pair of the
# transmission gate and the keeper, and the NAND's CK
proc ::irloop::topology::tgpl::align {} {
    return {{M6 M5} {M3 M8} {M21 M19}}
}

proc ::irloop::topology::tgpl::draw {cell sizes} {
    return [::irloop::topology::channel_draw [namespace current] $cell $sizes]
}
