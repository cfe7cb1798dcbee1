cell INV_X2
topology inv
