cell INV_X2
topology inv
devices {MN {w wide nf 2} MP {w 1.12 nf 2}}
