# shared pulse generator: one window from the rising CK, split by an
# inverter and an always-on transmission gate, so a high pulse on CPR and
# a low pulse on CPFN leave two equal output inverters together

namespace eval ::irloop::topology::pgen {
    # name kind drain gate source bulk
    variable table {
        M1  pmos CK1N CK   VDD  VDD
        M2  nmos CK1N CK   VSS  VSS
        M3  pmos CK2  CK1N VDD  VDD
        M4  nmos CK2  CK1N VSS  VSS
        M5  pmos CK3N CK2  VDD  VDD
        M6  nmos CK3N CK2  VSS  VSS
        M7  pmos WN   CK   VDD  VDD
        M8  pmos WN   CK3N VDD  VDD
        M9  nmos WN   CK   N1   VSS
        M10 nmos N1   CK3N VSS  VSS
        M11 pmos WP   WN   VDD  VDD
        M12 nmos WP   WN   VSS  VSS
        M13 nmos WD   TIEH WN   VSS
        M14 pmos WD   TIEL WN   VDD
        M15 pmos CPFN WP   VDD  VDD
        M16 nmos CPFN WP   VSS  VSS
        M17 pmos CPR  WD   VDD  VDD
        M18 nmos CPR  WD   VSS  VSS
        M19 nmos TIED TIED VSS  VSS
        M20 pmos TIEH TIED VDD  VDD
        M21 nmos TIEL TIEH VSS  VSS
    }

    # the window inverters take the latches' long channels, so the pulse
    # is as wide as CP3L's own
    variable window_length 0.30
    variable window_devices {M1 M2 M3 M4 M5 M6}

    # stage effort of the start
    variable stage_effort 4.0

    # the transmission gate hands its edge on faster than the split
    # inverter switches: at equal widths CPR led CPFN by 23 ps at typ with
    # 20 fF on each net, so the gate's nmos, which passes the opening
    # edge, takes half the inverter's width, and its pmos three quarters
    variable pass_share {nmos 0.5 pmos 0.75}

    variable finger_max {nmos 0.50 pmos 0.93}
}

proc ::irloop::topology::pgen::ports {} {
    return {CK {input clock} CPR {output signal} CPFN {output signal} VDD {inout power} VSS {inout ground}}
}

proc ::irloop::topology::pgen::names {} {
    return [::irloop::topology::table_names [namespace current]]
}

proc ::irloop::topology::pgen::devices {sizes} {
    return [::irloop::topology::table_devices [namespace current] $sizes]
}

# no function: both outputs pulse at each rising CK
proc ::irloop::topology::pgen::model {} {
    return {kind pulse related CK outputs {
        CPR  {pulse_clock rise_triggered_high_pulse lead rise}
        CPFN {pulse_clock rise_triggered_low_pulse lead fall}
    }}
}

# the window, its split and the delayed clock, which the benches probe
proc ::irloop::topology::pgen::probes {} {
    return {WN WP WD CK3N}
}

proc ::irloop::topology::pgen::check {cell sizes} {
    ::irloop::topology::table_check [namespace current] $cell $sizes
}

# drawing range of PGEN_Xn at LOAD minimum inverters on each output, in
# units of the least width: the output stage, the split and the window
# gate half to twice their start, the split never under the width that
# keeps M13 at the least, the window inverters one to three units, and
# the window's length on its own; the tie devices stay
proc ::irloop::topology::pgen::range {drive load} {
    variable window_devices
    variable pass_share
    if {$drive ni {2}} {
        return {}
    }
    if {![string is double -strict $load] || $load <= 0} {
        ::irloop::fail "PGEN_X$drive needs a design load for its drawing range, not '$load'"
    }
    set start [start [expr {$load * $::irloop::effort::inverter_units}] $drive]
    set units [dict get $start units]
    set output [dict get $units M16]
    set split [dict get $units M12]
    set gate [dict get $units M9]
    set delay [dict get $units M2]
    set groups [dict create \
        output [dict create devices {M16 1 M15 2 M18 1 M17 2} \
            least [expr {$output / 2}] most [expr {2 * $output}]] \
        split  [dict create devices [list M12 1 M11 2 M13 [dict get $pass_share nmos] \
                M14 [expr {2 * [dict get $pass_share pmos]}]] \
            least [expr {max(1.0 / [dict get $pass_share nmos], $split / 2)}] most [expr {2 * $split}]] \
        gate   [dict create devices {M9 1 M10 1 M7 1 M8 1} \
            least [expr {max(1, $gate / 2)}] most [expr {2 * $gate}]] \
        delay  [dict create devices {M2 1 M1 2 M4 1 M3 2 M6 1 M5 2} least 1 most 3] \
        window [dict create lengths $window_devices least 0.20 most 0.40]]
    return [dict create groups $groups fixed {M19 M20 M21} \
        units $units lengths [dict get $start lengths] \
        start [dict create output $output split $split gate $gate delay $delay \
            window [dict get $start lengths M2]]]
}

# logical-effort start for WL, the load of each output as a width: the
# window gate, the split and the output stage at equal stage efforts,
# sized back from the load. The window inverters are minimum, and the
# ties least.
proc ::irloop::topology::pgen::start {wl drive} {
    variable stage_effort
    variable window_length
    variable window_devices
    variable pass_share

    # the split never so narrow that M13 falls under the least width
    set output [expr {$wl / (3 * $stage_effort)}]
    set split [expr {max(1.0 / [dict get $pass_share nmos], $output / $stage_effort)}]

    # NAND2 of logical effort 4/3 into the split inverter and, through
    # the transmission gate, the CPR inverter
    set gate [expr {max(1.0, (4.0 / 3) * 3 * ($split + $output) / $stage_effort / 2)}]

    set units [dict create \
        M1 2 M2 1 M3 2 M4 1 M5 2 M6 1 \
        M7 $gate M8 $gate M9 $gate M10 $gate \
        M11 [expr {2 * $split}] M12 $split M13 [expr {[dict get $pass_share nmos] * $split}] \
        M14 [expr {2 * [dict get $pass_share pmos] * $split}] \
        M15 [expr {2 * $output}] M16 $output M17 [expr {2 * $output}] M18 $output \
        M19 1 M20 1 M21 1]
    set lengths [dict create]
    foreach device $window_devices {
        dict set lengths $device $window_length
    }
    return [dict create stages [efforts $wl $units] units $units lengths $lengths]
}

# g, h and p of each stage from CK to either output for widths in UNITS;
# the window gate drives the split inverter and, through the always-on
# gate, the CPR inverter
proc ::irloop::topology::pgen::efforts {wl units} {
    foreach device {M7 M9 M11 M12 M15 M16 M17 M18} {
        set $device [dict get $units $device]
    }
    set gate_in [expr {$M7 + $M9 + 0.0}]
    set split_in [expr {$M11 + $M12 + 0.0}]
    set output_in [expr {$M15 + $M16 + 0.0}]
    return [list \
        [dict create stage "window NAND2 M7 to M10 into WN" devices {M7 M8 M9 M10} \
            g [expr {4.0 / 3}] h [expr {($split_in + $M17 + $M18) / $gate_in}] p 2.0 width $M9] \
        [dict create stage "split M11 M12 and gate M13 M14" devices {M11 M12 M13 M14} \
            g 1.0 h [expr {$output_in / $split_in}] p 1.0 width $M12] \
        [dict create stage "output M15 to M18 into CPR, CPFN" devices {M15 M16 M17 M18} \
            g 1.0 h [expr {$wl / $output_in}] p 1.0 width $M16]]
}

# device chains of each row, left to right; each link is a device and the
# net of its first contact
proc ::irloop::topology::pgen::rows {} {
    return {
        {
            {{M2 CK1N} {M4 VSS}}
            {{M6 CK3N}}
            {{M10 VSS} {M9 N1} {M13 WN}}
            {{M12 WP}}
            {{M16 CPFN}}
            {{M18 CPR}}
            {{M19 TIED} {M21 VSS}}
        }
        {
            {{M1 CK1N} {M3 VDD}}
            {{M5 CK3N}}
            {{M8 WN} {M7 VDD} {M14 WN}}
            {{M11 WP}}
            {{M15 CPFN}}
            {{M17 CPR}}
            {{M20 TIEH}}
        }
    }
}

# gates that share a net stand one over the other
proc ::irloop::topology::pgen::align {} {
    return {{M2 M1} {M4 M3} {M6 M5} {M9 M7} {M12 M11} {M16 M15} {M18 M17}}
}

proc ::irloop::topology::pgen::draw {cell sizes} {
    return [::irloop::topology::channel_draw [namespace current] $cell $sizes]
}
