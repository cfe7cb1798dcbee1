cell INV_X4
topology inv
devices {MN {w 0.74 nf 2} MP {w 1.12 nf 2}}
