# conditional push-pull pulsed latch with its own conditional pulse
# generator, after the paper's Fig. 5; the phase generator is mirrored so
# that the latch captures at the rising CK

namespace eval ::irloop::topology::cp3l {
    # name kind drain gate source bulk
    variable table {
        M1  pmos N1   CPFN VDD  VDD
        M2  pmos R    D    N1   VDD
        M3  nmos R    CPFN VSS  VSS
        M4  pmos S    CPR  VDD  VDD
        M5  nmos S    D    N2   VSS
        M6  nmos N2   CPR  VSS  VSS
        M7  nmos Q    R    VSS  VSS
        M8  pmos Q    S    VDD  VDD
        M9  pmos K1   QND  VDD  VDD
        M10 nmos Q    S    K2   VSS
        M11 pmos Q    R    K1   VDD
        M12 nmos K2   QND  VSS  VSS
        M13 pmos QND  Q    VDD  VDD
        M14 nmos QND  Q    VSS  VSS
        M15 nmos CPFN QD   N3   VSS
        M16 nmos N3   CK   N4   VSS
        M17 nmos N4   CK3N VSS  VSS
        M18 pmos CPFN CK   VDD  VDD
        M19 pmos CPFN CK3N VDD  VDD
        M20 nmos CPR  CK1N VSS  VSS
        M21 nmos CPR  CK4  VSS  VSS
        M22 pmos CPR  QD   N5   VDD
        M23 pmos N5   CK1N N6   VDD
        M24 pmos N6   CK4  VDD  VDD
        M25 pmos QD   QND  VDD  VDD
        M26 nmos QD   QND  VSS  VSS
        M27 pmos CK1N CK   VDD  VDD
        M28 nmos CK1N CK   VSS  VSS
        M29 pmos CK2  CK1N VDD  VDD
        M30 nmos CK2  CK1N VSS  VSS
        M31 pmos CK3N CK2  VDD  VDD
        M32 nmos CK3N CK2  VSS  VSS
        M33 pmos CK4  CK3N VDD  VDD
        M34 nmos CK4  CK3N VSS  VSS
    }

    # the phase generator's inverters set the window; M25 and M26 take
    # the same length, so QD follows Q later by as much as the window grows.
    # With 0.20 um channels the extracted start drops a rising D into 60 fF
    # at typ_1p20V_25C, because Q is driven only while the pulse is open;
    # with 0.30 um it opens for about 450 ps at typ and 750 ps at slow
    variable window_length 0.30
    variable delay_devices {M27 M28 M29 M30 M31 M32 M33 M34}
    variable slow_devices {M25 M26}

    variable finger_max {nmos 0.50 pmos 0.93}
}

proc ::irloop::topology::cp3l::ports {} {
    return {D {input signal} CK {input clock} Q {output signal} VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::cp3l::names {} {
    return [::irloop::topology::table_names [namespace current]]
}

proc ::irloop::topology::cp3l::devices {sizes} {
    return [::irloop::topology::table_devices [namespace current] $sizes]
}

proc ::irloop::topology::cp3l::model {} {
    return {kind ff clocked_on CK next_state D outputs {Q {function IQ}}}
}

proc ::irloop::topology::cp3l::probes {} {
    return {CPR CPFN R S QD QND}
}

# the inverse of Q, which a bench sets to start from a stored value
proc ::irloop::topology::cp3l::storage {} {
    return QND
}

# the pulse that opens the latch: the rise path's high CPR to capture a 1,
# the fall path's low CPFN to capture a 0
proc ::irloop::topology::cp3l::pulse {} {
    return {rise {CPR high} fall {CPFN low}}
}

proc ::irloop::topology::cp3l::check {cell sizes} {
    ::irloop::topology::table_check [namespace current] $cell $sizes
}

# drawing range for an Xn latch at LOAD minimum inverters, in units of the
# least width: the D devices with their series partners n to 2.5n, the
# half latches' precharge devices one to three units, the push-pull stage
# half to three times W2, the pulse generator's gates half to one and a
# half times their start and its inverters one to three units, the
# window's length on its own; keepers and the delay stage stay.
# A stacked device split into fingers breaks its stack's shared diffusion,
# so the pulse generator's stacks stop where the pmos of X1 still fits one
# finger (0.93 um); at three units the half latches' 0.90 um pmos leave
# the channel no track for R. Along the logical-effort family W2 follows
# W1 from (A.4) to (A.9), close to its square root at these loads.
proc ::irloop::topology::cp3l::range {drive load} {
    variable delay_devices
    variable slow_devices
    if {$drive ni {1 4}} {
        return {}
    }
    if {![string is double -strict $load] || $load <= 0} {
        ::irloop::fail "CP3L_X$drive needs a design load for its drawing range, not '$load'"
    }
    set start [start [expr {$load * $::irloop::effort::inverter_units}] $drive]
    set units [dict get $start units]
    set w2 [dict get $units M7]
    set precharge [dict get $units M3]
    set gate [dict get $units M15]
    set delay [dict get $units M28]
    set groups [dict create \
        input  [dict create devices {M5 1 M6 1 M2 2 M1 2} least $drive most [expr {2.5 * $drive}]] \
        half   [dict create devices {M3 1 M4 1} least $precharge most [expr {3 * $precharge}]] \
        output [dict create devices {M7 1 M8 2} least [expr {$w2 / 2}] most [expr {3 * $w2}]] \
        gate   [dict create devices {M15 1 M16 1 M17 1 M18 1 M19 1 M20 1 M21 1 M22 2 M23 2 M24 2} \
            least [expr {max(1, $gate / 2)}] most [expr {1.5 * $gate}]] \
        delay  [dict create devices {M28 1 M27 2 M30 1 M29 2 M32 1 M31 2 M34 1 M33 2} \
            least [expr {max(1, $delay / 2)}] most [expr {3 * $delay}]] \
        window [dict create lengths [concat $delay_devices $slow_devices] least 0.20 most 0.40]]
    return [dict create groups $groups fixed {M9 M10 M11 M12 M13 M14 M25 M26} \
        family {input input follow {output 0.5}} \
        units $units lengths [dict get $start lengths] \
        start [dict create input $drive half $precharge output $w2 gate $gate delay $delay \
            window [dict get $start lengths M28]]]
}

# logical-effort start from the paper's appendix, (A.4) to (A.9): the rise
# path, the slower, sets W2 for equal stage efforts; widths in units of
# the kit's least width, the load WL as an equivalent width
proc ::irloop::topology::cp3l::start {wl w1} {
    variable window_length
    variable delay_devices
    variable slow_devices

    # the precharge devices and the keeper's gates on R and S are minimum
    set precharge 1.0
    set keeper 1.0

    # rise path: (2/3)(2 W2 + Wpr + 1) / W1 = (2/3)(4 + WL) / W2
    set b [expr {$precharge + $keeper}]
    set w2 [expr {(-$b + sqrt($b * $b + 8.0 * $w1 * (4 + $wl))) / 4.0}]

    # the pulse generator's gates as TGPL's NAND, twice W1 a device, the
    # stacked pmos of the pseudo-NOR twice that; inverters of the least size
    set gate [expr {2.0 * $w1}]
    set units [dict create \
        M1 [expr {2 * $w1}] M2 [expr {2 * $w1}] M3 $precharge \
        M4 $precharge M5 $w1 M6 $w1 \
        M7 $w2 M8 [expr {2 * $w2}] \
        M9 1 M10 1 M11 1 M12 1 M13 1 M14 1 \
        M15 $gate M16 $gate M17 $gate M18 $gate M19 $gate M20 $gate M21 $gate \
        M22 [expr {2 * $gate}] M23 [expr {2 * $gate}] M24 [expr {2 * $gate}] \
        M25 1 M26 1 \
        M27 2 M28 1 M29 2 M30 1 M31 2 M32 1 M33 2 M34 1]
    set lengths [dict create]
    foreach device [concat $delay_devices $slow_devices] {
        dict set lengths $device $window_length
    }
    return [dict create stages [efforts $wl $units] units $units lengths $lengths]
}

# g, h and p of each stage of both paths for widths in UNITS (device and
# units of the least width), from (A.4) to (A.7): R carries M7, R's
# precharge and the keeper's M11, S carries M8, S's precharge and M10
proc ::irloop::topology::cp3l::efforts {wl units} {
    foreach device {M2 M3 M4 M5 M7 M8 M10 M11} {
        set $device [dict get $units $device]
    }
    set w1 [expr {$M5 + 0.0}]
    set fall [expr {$M7 + 0.0}]
    set rise [expr {$M8 / 2.0}]
    return [list \
        [dict create stage "fall: half latch M1 to M3 into R" devices {M1 M2 M3} \
            g [expr {4.0 / 3}] h [expr {($M7 + $M3 + $M11) / double($M2)}] p [expr {4.0 / 3}] width $w1] \
        [dict create stage "fall: pull-down M7 into Q" devices {M7} \
            g [expr {1.0 / 3}] h [expr {(4 + $wl) / $fall}] p 1.0 width $fall] \
        [dict create stage "rise: half latch M4 to M6 into S" devices {M4 M5 M6} \
            g [expr {2.0 / 3}] h [expr {($M8 + $M4 + $M10) / double($M5)}] p [expr {2.0 / 3}] width $w1] \
        [dict create stage "rise: pull-up M8 into Q" devices {M8} \
            g [expr {2.0 / 3}] h [expr {(4 + $wl) / $rise}] p 1.0 width $rise]]
}

# device chains of each row, left to right; each link is a device and the
# net of its first contact, and devices that meet on a shared net with
# equal sizes share one diffusion
proc ::irloop::topology::cp3l::rows {} {
    return {
        {
            {{M28 CK1N} {M30 VSS}}
            {{M32 CK3N} {M34 VSS}}
            {{M21 VSS} {M20 CPR}}
            {{M6 VSS} {M5 N2}}
            {{M3 R}}
            {{M17 VSS} {M16 N4} {M15 N3}}
            {{M12 VSS} {M10 K2} {M7 Q}}
            {{M14 QND} {M26 VSS}}
        }
        {
            {{M27 CK1N} {M29 VDD}}
            {{M31 CK3N} {M33 VDD}}
            {{M24 VDD} {M23 N6} {M22 N5}}
            {{M4 VDD}}
            {{M2 R} {M1 N1}}
            {{M19 VDD} {M18 CPFN}}
            {{M9 VDD} {M11 K1} {M8 Q}}
            {{M13 QND} {M25 VDD}}
        }
    }
}

# gates that share a net stand one over the other
proc ::irloop::topology::cp3l::align {} {
    return {{M28 M27} {M32 M31} {M21 M24} {M6 M4} {M3 M1} {M17 M19} {M7 M11} {M14 M13}}
}

proc ::irloop::topology::cp3l::draw {cell sizes} {
    return [::irloop::topology::channel_draw [namespace current] $cell $sizes]
}
