# FILL_X2: rails, NWell and pSD band over 2 sites
cell FILL_X2
topology fill
devices {}
