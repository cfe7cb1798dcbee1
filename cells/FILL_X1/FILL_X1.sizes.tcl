# FILL_X1: rails, NWell and pSD band over 1 site
cell FILL_X1
topology fill
devices {}
