cell INV_X2
topology inv
devices {MN {nf 2} MP {w 1.12 nf 2}}
