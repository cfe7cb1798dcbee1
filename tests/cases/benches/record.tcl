# a sizes record with the figures that the latch benches read
cell TGPL_X1
topology tgpl
figures {
    typ {
        dq_min_rise_ps 198.88
        dq_min_fall_ps 262.11
        ckq_rise_ps 324.95
        ckq_fall_ps 358.12
        setup_rise_ps -334.35
        setup_fall_ps -210.28
        setup_liberty_rise_ps -144.71
        setup_liberty_fall_ps -84.45
        hold_rise_ps 407.83
        hold_fall_ps 321.53
        leakage_pW 193
        energy_fJ {6.25 45.31 12.5 46.68 25 49.41 50 54.89 100 65.82}
    }
    slow {
        leakage_pW 979.6
        toggle_GHz 0.9217
    }
}
