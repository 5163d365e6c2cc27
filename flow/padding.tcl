# ------------------------------------------------------------------------------
# padding.tcl   tie cell padding before legalisation
# ------------------------------------------------------------------------------

# A conb_1 placed right beside some cells breaks the kit's npc.2 spacing rule,
# so it is kept one site away from its neighbours on both sides.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
