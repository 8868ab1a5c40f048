# ---------------------------------------------------------------------------
# padding.tcl   one site beside each tie cell before legalisation
# ---------------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule. ORFS sources this
# before every step that legalises (detailed placement, clock tree, global
# route repair); the stock global padding set later in a step keeps it.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
