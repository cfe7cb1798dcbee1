# a sizes record of CP3L_X1 with the figures that the latch benches read
cell CP3L_X1
topology cp3l
figures {
    typ {
        dq_min_rise_ps 187.16
        dq_min_fall_ps 255.15
        ckq_rise_ps 450.67
        ckq_fall_ps 343.14
        setup_rise_ps -510.71
        setup_fall_ps -281.12
        setup_liberty_rise_ps -279.12
        setup_liberty_fall_ps -106.33
        hold_rise_ps 227.08
        hold_fall_ps 350.24
        leakage_pW 244.7
        energy_fJ {6.25 53.95 12.5 56.26 25 60.88 50 70.12 100 88.25}
    }
    slow {
        leakage_pW 1409
        toggle_GHz 0.6515
    }
}
