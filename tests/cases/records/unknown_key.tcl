cell INV_X2
topology inv
devices {MN {w 0.74 nf 2 m 2} MP {w 1.12 nf 2}}
