# ----------------------------------------------------------------------------
# pad_tie_cells.tcl  Keep neighbours one site away from conb_1
# ----------------------------------------------------------------------------

# conb_1 placed against some cells breaks npc.2 in the GDS, so every
# legalisation keeps one free site on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
