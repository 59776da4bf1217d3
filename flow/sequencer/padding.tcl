# Tie cell padding

# Keep a site free on each side of conb_1 before every legalisation, because
# some neighbours of the tie cell break the npc.2 rule in the GDS.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
