# ----------------------------------------------------------------------------
# rows.tcl: FolioHvSite rows and the halo of a driver macro
# ----------------------------------------------------------------------------
# Sourced by block/padctl.tcl and by the gap test (tests/test_block.py).

# FolioHvSite, 0.48 x 7.56 um
set site_width 0.48
set row_height 7.56

# Halo of a driver: TGO.e (0.86 um) plus the row cells' largest overhang of their
# outline, NWell 0.62 um left and right and 0.77 um up and down (ThickGateOx 0.27
# and 0.42 um). cut_rows removes every site and row that the halo touches, so cut
# rows end on whole sites and whole rows away from the driver.
set tgo_e  0.86
set halo_x [expr {$tgo_e + 0.62}]
set halo_y [expr {$tgo_e + 0.77}]
