# conb_1 next to some cells breaks npc.2 in the kit's rules, so it keeps a site clear on either side
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
