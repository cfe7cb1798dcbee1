cell INV_X2
topology inv
devices {MN {w 0.74 nf 2 l 0.245} MP {w 1.12 nf 2}}
