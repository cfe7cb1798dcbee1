# widths just inside and just outside each bound of the TGPL range, over
# the start of the cell at the load, worked out from the bounds in units
# of 0.15 um (W2 = (3 load n / 5)^1/2), the widest fingers (nmos 0.50,
# pmos 0.93 um) and rounding to 0.01 um on each finger
# name {cell CELL load N devices {DEVICE SIZE ...} refused PATTERN}, an
# empty pattern for a record that must be accepted

input_most_inside {cell TGPL_X1 load 16 refused {} devices {
    M2 {w 0.30 nf 2} M1 {w 0.60 nf 2} M3 {w 0.30 nf 2} M4 {w 0.60 nf 1}}}
input_most_outside {cell TGPL_X1 load 16
    refused {irloop: group input of TGPL_X1 lies above its greatest, 4.00 units (M2 0.60 um)} devices {
    M2 {w 0.31 nf 2} M1 {w 0.62 nf 2} M3 {w 0.31 nf 2} M4 {w 0.62 nf 1}}}
input_least_inside {cell TGPL_X4 load 64 refused {} devices {
    M2 {w 0.30 nf 2} M1 {w 0.60 nf 2} M3 {w 0.30 nf 2} M4 {w 0.60 nf 1}}}
input_least_outside {cell TGPL_X4 load 64
    refused {irloop: group input of TGPL_X4 lies under its least, 4.00 units (M2 0.60 um)} devices {
    M2 {w 0.29 nf 2} M1 {w 0.58 nf 2} M3 {w 0.29 nf 2} M4 {w 0.58 nf 1}}}

output_least_inside {cell TGPL_X1 load 16 refused {} devices {
    M6 {w 0.23 nf 1} M5 {w 0.46 nf 1}}}
output_least_outside {cell TGPL_X1 load 16
    refused {irloop: group output of TGPL_X1 lies under its least, 1.55 units (M6 0.23 um)} devices {
    M6 {w 0.22 nf 1} M5 {w 0.44 nf 1}}}
output_most_inside {cell TGPL_X1 load 16 refused {} devices {
    M6 {w 0.46 nf 3} M5 {w 0.93 nf 3}}}
output_most_outside {cell TGPL_X1 load 16
    refused {irloop: group output of TGPL_X1 lies above its greatest, 9.30 units (M6 1.39 um)} devices {
    M6 {w 0.47 nf 3} M5 {w 0.70 nf 4}}}
output_most_inside_64 {cell TGPL_X1 load 64 refused {} devices {
    M6 {w 0.46 nf 6} M5 {w 0.93 nf 6}}}
output_most_outside_64 {cell TGPL_X1 load 64
    refused {irloop: group output of TGPL_X1 lies above its greatest, 18.59 units (M6 2.79 um)} devices {
    M6 {w 0.47 nf 6} M5 {w 0.81 nf 7}}}

gate_most_inside {cell TGPL_X1 load 16 refused {} devices {
    M24 {w 0.45 nf 2} M21 {w 0.45 nf 2} M22 {w 0.45 nf 2} M23 {w 0.90 nf 1} M19 {w 0.90 nf 1} M20 {w 0.90 nf 1}}}
gate_most_outside {cell TGPL_X1 load 16
    refused {irloop: group gate of TGPL_X1 lies above its greatest, 6.00 units (M24 0.90 um)} devices {
    M24 {w 0.46 nf 2} M21 {w 0.46 nf 2} M22 {w 0.46 nf 2} M23 {w 0.92 nf 1} M19 {w 0.92 nf 1} M20 {w 0.92 nf 1}}}
gate_least_inside {cell TGPL_X4 load 64 refused {} devices {
    M24 {w 0.30 nf 2} M21 {w 0.30 nf 2} M22 {w 0.30 nf 2} M23 {w 0.60 nf 1} M19 {w 0.60 nf 1} M20 {w 0.60 nf 1}}}
gate_least_outside {cell TGPL_X4 load 64
    refused {irloop: group gate of TGPL_X4 lies under its least, 4.00 units (M24 0.60 um)} devices {
    M24 {w 0.29 nf 2} M21 {w 0.29 nf 2} M22 {w 0.29 nf 2} M23 {w 0.58 nf 1} M19 {w 0.58 nf 1} M20 {w 0.58 nf 1}}}

delay_most_inside {cell TGPL_X1 load 16 refused {} devices {
    M14 {w 0.45 nf 1 l 0.24} M16 {w 0.45 nf 1 l 0.24} M18 {w 0.45 nf 1 l 0.24}
    M13 {w 0.90 nf 1 l 0.24} M15 {w 0.90 nf 1 l 0.24} M17 {w 0.90 nf 1 l 0.24}}}
delay_most_outside {cell TGPL_X1 load 16
    refused {irloop: group delay of TGPL_X1 lies above its greatest, 3.00 units (M14 0.45 um)} devices {
    M14 {w 0.46 nf 1 l 0.24} M16 {w 0.46 nf 1 l 0.24} M18 {w 0.46 nf 1 l 0.24}
    M13 {w 0.92 nf 1 l 0.24} M15 {w 0.92 nf 1 l 0.24} M17 {w 0.92 nf 1 l 0.24}}}

window_most_inside {cell TGPL_X1 load 16 refused {} devices {
    M13 {w 0.30 nf 1 l 0.30} M14 {w 0.15 nf 1 l 0.30} M15 {w 0.30 nf 1 l 0.30}
    M16 {w 0.15 nf 1 l 0.30} M17 {w 0.30 nf 1 l 0.30} M18 {w 0.15 nf 1 l 0.30}}}
window_most_outside {cell TGPL_X1 load 16
    refused {irloop: group window of TGPL_X1 lies above its greatest, 0.30 um long} devices {
    M13 {w 0.30 nf 1 l 0.31} M14 {w 0.15 nf 1 l 0.31} M15 {w 0.30 nf 1 l 0.31}
    M16 {w 0.15 nf 1 l 0.31} M17 {w 0.30 nf 1 l 0.31} M18 {w 0.15 nf 1 l 0.31}}}
window_least_inside {cell TGPL_X1 load 16 refused {} devices {
    M13 {w 0.30 nf 1 l 0.13} M14 {w 0.15 nf 1 l 0.13} M15 {w 0.30 nf 1 l 0.13}
    M16 {w 0.15 nf 1 l 0.13} M17 {w 0.30 nf 1 l 0.13} M18 {w 0.15 nf 1 l 0.13}}}

ratio_input {cell TGPL_X1 load 16
    refused {irloop: group input of TGPL_X1 does not keep its ratios (M2 1, M1 2, M3 1, M4 1)} devices {
    M1 {w 0.32 nf 1}}}
ratio_gate {cell TGPL_X1 load 16
    refused {irloop: group gate of TGPL_X1 does not keep its ratios (M24 1, M23 1, M19 1, M20 1, M21 1, M22 1)} devices {
    M23 {w 0.32 nf 1}}}
fingers_extra {cell TGPL_X1 load 16
    refused {irloop: M2 of TGPL_X1 is drawn as 2 x 0.15 um, not split at the widest finger of 0.50 um} devices {
    M2 {w 0.15 nf 2}}}
fingers_wide {cell TGPL_X1 load 16
    refused {irloop: M5 of TGPL_X1 is drawn as 1 x 0.94 um, not split at the widest finger of 0.93 um} devices {
    M6 {w 0.47 nf 1} M5 {w 0.94 nf 1}}}
window_unequal {cell TGPL_X1 load 16
    refused {irloop: group window of TGPL_X1 does not keep one length on M13, M14, M15, M16, M17, M18} devices {
    M14 {w 0.15 nf 1 l 0.20}}}
length_outside {cell TGPL_X1 load 16
    refused {irloop: M6 of TGPL_X1 is 0.15 um long; only a length group of its range moves lengths} devices {
    M6 {w 0.46 nf 1 l 0.15}}}

# the keeper stays at the least width: at twice and three times it, a
# draw of the first generator gave one M2.b marker each
keeper_2x {cell TGPL_X1 load 16
    refused {irloop: M7 of TGPL_X1 stays at 0.15 um and 1 finger in its drawing range, not 0.30 um and 1} devices {
    M7 {w 0.30 nf 1} M8 {w 0.30 nf 1} M9 {w 0.30 nf 1} M10 {w 0.30 nf 1} M11 {w 0.30 nf 1} M12 {w 0.30 nf 1}}}
keeper_3x {cell TGPL_X1 load 16
    refused {irloop: M7 of TGPL_X1 stays at 0.15 um and 1 finger in its drawing range, not 0.45 um and 1} devices {
    M7 {w 0.45 nf 1} M8 {w 0.45 nf 1} M9 {w 0.45 nf 1} M10 {w 0.45 nf 1} M11 {w 0.45 nf 1} M12 {w 0.45 nf 1}}}

# a random draw of TGPL_X1 widths that the rows test once drew: its
# output stage is no longer split as the row's widest finger asks
wide_latch {cell TGPL_X1 load 16
    refused {irloop: M6 of TGPL_X1 is drawn as 2 x 0.65 um, not split at the widest finger of 0.50 um} devices {
    M5 {w 0.88 nf 3} M6 {w 0.65 nf 2}
    M13 {w 0.83 nf 1 l 0.24} M14 {w 0.42 nf 1 l 0.24} M15 {w 0.83 nf 1 l 0.24}
    M16 {w 0.42 nf 1 l 0.24} M17 {w 0.83 nf 1 l 0.24} M18 {w 0.42 nf 1 l 0.24}}}
