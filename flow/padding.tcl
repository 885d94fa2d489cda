# Tie cell padding

# A conb_1 beside some cells breaks npc.2, so give it one site on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
