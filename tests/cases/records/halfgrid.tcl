cell INV_X2
topology inv
devices {MN {w 0.295 nf 2} MP {w 1.12 nf 2}}
