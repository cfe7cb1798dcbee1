# the input stage alone at twice its start, 16 loads; the first channel router refused it (risers in a loop through X)
cell TGPL_X1_L16_INPUT_2X
topology tgpl
start {load 16}
devices {
    M1 {w 0.60 nf 1}
    M2 {w 0.30 nf 1}
    M3 {w 0.30 nf 1}
    M4 {w 0.30 nf 1}
    M5 {w 0.93 nf 1}
    M6 {w 0.46 nf 1}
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
