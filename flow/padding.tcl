# conb_1 beside some cells breaks the kit's npc.2 rule, so each tie cell keeps a site clear on both sides
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
