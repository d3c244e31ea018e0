# ============================================================================
# flow/padding.tcl   Placement padding of the tie cell
# ============================================================================
# conb_1 next to some cells breaks npc.2, so it gets one site either side
# before every legalisation.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
