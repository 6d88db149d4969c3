# Before each legalisation: one site of room either side of the tie cell conb_1, which beside
# some cells breaks the kit's nitride-cut rule npc.2 (kit notes). The flow's padding is per session,
# so every step that legalises sources this (PRE_* hooks in config.mk, and post_cts.tcl via PRE_CTS).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
