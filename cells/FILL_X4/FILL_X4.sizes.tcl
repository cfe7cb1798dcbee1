# FILL_X4: rails, NWell and pSD band over 4 sites
cell FILL_X4
topology fill
devices {}
