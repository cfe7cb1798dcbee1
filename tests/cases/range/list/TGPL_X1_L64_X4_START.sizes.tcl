# the TGPL_X4 start (input stage 4 units, output stage W2 = (192 x 4 / 5)^1/2 = 12.39 units) inside the range of TGPL_X1 at 64 loads; the first channel router found no track for it
cell TGPL_X1_L64_X4_START
topology tgpl
start {load 64}
devices {
    M1 {w 0.60 nf 2}
    M2 {w 0.30 nf 2}
    M3 {w 0.30 nf 2}
    M4 {w 0.60 nf 1}
    M5 {w 0.93 nf 4}
    M6 {w 0.46 nf 4}
    M7 {w 0.15 nf 1}
    M8 {w 0.15 nf 1}
    M9 {w 0.15 nf 1}
    M10 {w 0.15 nf 1}
    M11 {w 0.15 nf 1}
    M12 {w 0.15 nf 1}
    M13 {w 0.30 nf 1 l 0.24}
    M14 {w 0.15 nf 1 l 0.24}
    M15 {w 0.30 nf 1 l 0.24}
    M16 {w 0.15 nf 1 l 0.24}
    M17 {w 0.30 nf 1 l 0.24}
    M18 {w 0.15 nf 1 l 0.24}
    M19 {w 0.30 nf 1}
    M20 {w 0.30 nf 1}
    M21 {w 0.30 nf 1}
    M22 {w 0.30 nf 1}
    M23 {w 0.30 nf 1}
    M24 {w 0.30 nf 1}
}
